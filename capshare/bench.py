"""OTA benches: per PVT condition, one ngspice process on the schematic (all three servo
points) and three on the extracted netlist (one per point); one thread each.

    python -m capshare bench --cell C --view sch|pex --set ci|study --netlist PATH --jobs N

Each PVT condition runs benches/ota_circuit.spice + benches/ota_corner.spice, with the blocks of
its servo points (ota_point_zero, ota_point_ac, ota_rejection, ota_cmloop, ota_cmstep at
Vod = 0; ota_point_side, ota_cmloop at +-0.8 V) filled in, in its own run folder build/<cell>/bench/<view>/<condition>/ and gives, at
that condition:

  figure          how                                         independent figure (how)
  gain_db         AC |Vod/Vid| at the lowest frequency, with   gain_db_dc (slope dVod/dVid of a
                  a DC-only servo holding Vod = 0              fine DC sweep at Vod = 0)
  pm_deg, ugf_Hz  open-loop AC, 1 pF per output, at |A| = 1    pm_deg_loop, ugf_Hz_loop (loop gain
                  (ngspice meas)                               of a second instance with unity
                                                               differential feedback, Middlebrook
                                                               voltage injection; numpy)
  vocm_pos_V,     output CM with the servo forcing             *_sweep (DC sweeps of Vid around the
  vocm_neg_V,     Vod = +0.8 / -0.8 V; vocm_V is the one       two points, interpolated at
  vocm_V          farther from the reference                   Vod = +-0.8 V)
  idd0_uA,        current delivered by the VDD source          *_dev (the bench's IBIAS plus the
  idd_pos_uA,     (it includes IBIAS) at Vod = 0, +0.8, -0.8;  drain currents of every MOS device
  idd_neg_uA,     idd_uA is the greatest                       whose source or drain sits on the
  idd_uA                                                       VDD net, from the same solution;
                                                               no source's current is read)
  cmrr_db         |Adm / Acd| at 1 Hz from three short AC     cmrr_db_servo (the servo holds Vod = 0
                  runs at Vod = 0 (differential input, input  while the input common mode steps by
                  common mode, VDD); Acd: input CM to Vod     +-20 mV: CMRR = dVicm / dVid)
  psrr_db         |Adm / Avd| at 1 kHz (Avd: VDD to Vod)      psrr_db_servo (the same with VDD
                                                              stepped by +-20 mV); psrr_db_ac_1Hz
                                                              (the AC curve at 1 Hz: the dominant
                                                              pole is far above 1 kHz, so DC and
                                                              1 kHz must agree)
  vdd_vocm_db     VDD to output common mode at 1 kHz (AC;     vdd_vocm_db_servo (change of the
                  informational)                              output CM under the VDD step, less
                                                              the part the servo's Vid change
                                                              brings, from the AC Vid-to-CM gain)

The common-mode loop, its step and the wells (the project's own figures; a PVT condition,
both views). X1 is a bench copy of the DUT (bench_copy): the gate or bulk terminals that
sense OUTP and OUTN are moved to a probe node per side, joined back through a series voltage
injection and a shunt current injection; each device whose bulk is on OUTP, OUTN or VCM has
a 0 V ammeter in its bulk lead. At DC and with the injections at 0 it is the DUT.

  figure          how                                         independent figure (how)
  cm_<pt>_gain_db, loop gain of the two sense breaks together  cm_<pt>_*_sides (Middlebrook's
  cm_<pt>_ugf_Hz,  at each servo point pt (zero, pos, neg):   voltage and current injections
  cm_<pt>_pm_deg;  det(Ycl)/det(Y0) - 1 from the probe's      combined on each side alone,
  cm_pm_deg the    admittance matrix, solved from four AC    composed as one control node
  least PM         runs (benches/ota_cmloop.spice; loop_mimo) carrying the loop implies; its
                                                              UGF and PM at its last unity
                                                              crossing, loop_figures_last);
                                                              for cm_<pt>_gain_db where the
                                                              sense draws little current:
                                                              cm_<pt>_gain_db_vmat (the loop
                                                              matrix from the two voltage
                                                              runs; gain_independent)
                   information: cm_<pt>_*_cminj, Middlebrook on the common-mode injection
                   (equal to the figure at Vod = 0; at +-0.8 V it can misdescribe the loop)
  cm_step_         VCM steps by 5 mV at Vod = 0 (transient,   *_ac (the response predicted
  overshoot_pct,   benches/ota_cmstep.spice): X1's output CM  from the AC VCM-to-output-CM
  cm_step_         overshoot and recovery to within 5 % of   response, step_prediction)
  recovery_s       its change
  cm_pull_dn_/     both outputs pulled toward VSS, then VDD,  *_x2 (the closed-loop instance
  up_recovery_s    by a 1 mA pulse for 200 ns: X1's recovery  X2, pulled alike; ngspice meas)
                   to within 5 mV after release; no recovery within the window fails
  well_nA          out of each output-net well into its net   well_nA_ammeter (the 0 V ammeter
                   (ibs + ibd + isub of the device), at each  in the bulk lead); also per
                   reached servo point; the largest magnitude Monte Carlo sample; absent
                                                              (null, said so) without such a
                                                              device

CMRR and PSRR (benches/ota_rejection.spice, run at the Vod = 0 point of a condition and of
each Monte Carlo sample) are finite only through asymmetry: mismatch in the Monte Carlo samples, and the
layout's parasitics in the extracted view. A symmetric circuit (the schematic at a PVT
condition) gives a CM- or VDD-to-differential gain at the solver's round-off; below
REJ_FLOOR (input-referred, i.e. a rejection above 140 dB; the DC servo method's own noise
measured on the symmetric schematic is about 2e-8) the figure is recorded as null with the
reason, never as inf or nan; the extracted view can fall there too when its layout asymmetry
is that small. The signs of the two methods must agree too.

The mismatch Monte Carlo (the `<corner>_mm` section, benches/ota_mc.spice: sample k is drawn
after `setseed SEED+k` and `mc_source`) runs the servo points and the sweeps per sample for the
output common-mode row, and the rejection block for the CMRR and PSRR rows. Its samples may
be split over several processes (--jobs); since each sample has its own seed, a sample does
not depend on the split.

Convergence: an operating point solved from nothing needs gmin stepping (some 600 to 1,400
Newton iterations); one that starts near its solution needs a handful. ngspice (hsa mode)
solves every DC point from its starting values, so continuation along a sweep does not help.
The schematic's operating points are `op` runs that start from nothing but the nodes the
sizing table's operating.nodeset estimates (`.nodeset`; output_nodesets), each writing
every node voltage to op_<point>.txt (where every gmin and source stepping method failed,
ngspice's last resort is a transient operating point, counted as transient_op: the DC-only
servo does not settle in it, so such a point stands only through the servo's checks and the
independent figures); on the extracted view each point runs in its own process and
starts from the schematic's solution at the same point (`.nodeset` of every extracted node
from build/<cell>/bench/sch/<condition>/op_<point>.txt, mapped by net name; the extracted
nets keep the schematic's names through the layout's labels). Each run's record says which
methods ngspice needed (`convergence`: counts of dynamic gmin, true gmin, spice3 gmin and
source stepping, and the total Newton iterations); a fallback is reported there and in the
progress line of the condition, not hidden. The servo's gain is SERVO_GAIN at Vod = 0 and
SERVO_GAIN_SIDE at the side points (the reasons are written at those constants).

Each figure is held against its independent figure (CHECK_TOL); a disagreement, a failed
ngspice run, a missing or unparsed result fails the run (non-zero exit), and results.json
then says so. A servo target that the amplifier cannot reach is written as unreached
(figure null and a reason), never as a number.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import hashlib
import json
import math
import re
from pathlib import Path

import numpy as np
import yaml

from . import ngspice, paths

BENCHES = paths.ROOT / "benches"
VIEWS = ("sch", "pex")
SETS = ("ci", "study")

# Agreement of each figure with its independent figure: tight enough to catch a factor
# of 2, a swapped sign and min for max.
CHECK_TOL = {
    "gain_db": ("abs", 1.0),        # dB
    "pm_deg": ("abs", 3.0),         # deg
    "ugf_Hz": ("rel", 0.05),
    "vocm_pos_V": ("abs", 5e-3),    # V
    "vocm_neg_V": ("abs", 5e-3),
    "vocm_V": ("abs", 5e-3),
    "idd0_uA": ("rel", 0.01),       # a missing 10 uA bias branch is 4 %
    "idd_pos_uA": ("rel", 0.01),
    "idd_neg_uA": ("rel", 0.01),
    "idd_uA": ("rel", 0.01),
}
INDEPENDENT = {
    "gain_db": "gain_db_dc",
    "pm_deg": "pm_deg_loop",
    "ugf_Hz": "ugf_Hz_loop",
    "vocm_pos_V": "vocm_pos_V_sweep",
    "vocm_neg_V": "vocm_neg_V_sweep",
    "vocm_V": "vocm_V_sweep",
    "idd0_uA": "idd0_uA_dev",
    "idd_pos_uA": "idd_pos_uA_dev",
    "idd_neg_uA": "idd_neg_uA_dev",
    "idd_uA": "idd_uA_dev",
}
MC_FIGURES = ("vocm_pos_V", "vocm_neg_V", "vocm_V")

# Rejection figures (CMRR, PSRR; in every condition and Monte Carlo sample), each checked
# against its independent figure in dB and in sign (REJ_CHECKS: figure, independent).
REJ_FIGURES = ("cmrr_db", "psrr_db", "vdd_vocm_db")
REJ_CHECKS = (("cmrr_db", "cmrr_db_servo"), ("psrr_db", "psrr_db_servo"),
              ("psrr_db", "psrr_db_ac_1Hz"), ("vdd_vocm_db", "vdd_vocm_db_servo"))
REJ_TOL_DB = 3.0        # dB: catches a factor of 2 (6 dB); a swapped sign fails on its own
REJ_FLOOR = 1e-7        # input-referred CM/VDD-to-differential gain the bench resolves (140 dB)
REJ = {"REJ_PPD": "10", "REJ_FSTART": "1", "REJ_FSTOP": "1e4"}
# The servo method's operating points are solved to these tolerances (ngspice's defaults,
# and the deck's, are vntol 1e-6 V and reltol 1e-5): the servo's input moves by 1e-9 to
# 1e-6 V between them. At the defaults ota_cmfb_bulk's extracted PSRR at tt 125 C 1.98 V by
# the servo came out at 102.1 dB against 95.8 dB by AC, of the other sign (study of
# 2026-12-18); at 1e-9 V and 1e-7 the servo's figure was 95.8 dB, of the AC's sign (a run
# of that condition's deck by hand).
REJ_VNTOL = 1e-9
REJ_RELTOL = 1e-7
REJ_CM_STEP_V = 0.02    # input common-mode step, each side (central difference)
REJ_VDD_STEP_V = 0.02   # VDD step, each side
REJ_SYMMETRIC = ("no figure: the {what}-to-differential gain is below the bench's resolution "
                 "({floor:g} input-referred, i.e. a rejection above {db:g} dB); without mismatch "
                 "the circuit is symmetric (schematic) or nearly so (extracted) here, and the "
                 "figure is not resolved")

REACH_TOL_V = 1e-3      # a servo point counts as reached when |Vod - target| <= this
# The servo's gain, set by each point's block (the bench's source Vsg). At Vod = 0 it is
# SERVO_GAIN, 1e4: the loop holds Vod within a fraction of a microvolt of its target, and the
# rejection figures are measured there. (A stopped study of 2026-12-17 ran every point at 200
# and found ota_cmfb_gatepair's extracted PSRR by the servo method at 138.7 dB against the AC
# figure's 134.9 dB at sf -40 C 1.62 V; the study of 2026-12-18, at 1e4 there, found the same
# two figures, so the gain was not the cause: both lie within 2x of the method's floor, and
# compare_ratio judges such figures by their ratios' difference.) At the side points
# (Vod = +-0.8 V) it is SERVO_GAIN_SIDE:
# there the figures are the output common mode, the current and the common-mode loop, none of
# which depends on the servo's residual (|Vod - target| = |Vid| / gain, some 1.4 uV at a Vid of
# 0.27 mV, against the row's millivolts and REACH_TOL_V). At 1e4 ngspice's convergence test
# on the servo's output (some 1e-6 V) asks for Vod to 1e-10 V, and ota_cmfb_divider's side
# points at ss -40 C 1.62 V failed every method and landed on the servo's limit (a run of
# 2026-12-17, schematic); at 200 they converged with dynamic gmin stepping alone.
SERVO_GAIN = 1e4
SERVO_GAIN_SIDE = 200.0
SERVO_LIMIT_V = 0.3     # the servo's differential input stays within +-0.3 V
AC = {"AC_PPD": "50", "AC_FSTART": "1", "AC_FSTOP": "10e9"}
# the common-mode loop's four AC runs per point: 20 points per decade (the crossing is
# interpolated in log |T| and in phase), up to 2 GHz (the loop's unity-gain frequency lies
# below 100 MHz in every cell so far; a loop that has not fallen to 1 there fails)
CM_AC = {"CM_PPD": "20", "CM_FSTART": "1", "CM_FSTOP": "2e9"}
SWEEP = {"FINE_VOD": "0.1", "FINE_HALFSTEPS": "3", "WIN_FRAC": "0.2"}
# ngspice's words for the ways it found an operating point after direct Newton failed
CONVERGENCE_NOTES = {
    "dynamic_gmin": re.compile(r"Starting dynamic gmin stepping"),
    "true_gmin": re.compile(r"Starting true gmin stepping"),
    "spice3_gmin": re.compile(r"Starting spice3 gmin stepping"),
    "source_stepping": re.compile(r"Starting source stepping"),
    # after gmin and source stepping both failed: a transient whose end is taken as the
    # operating point; the DC-only servo (a huge L and C) does not settle in it, so a point
    # found this way is held by the servo's own checks (target reached, residuals) and the
    # figures' independent figures
    "transient_op": re.compile(r"Transient op started"),
}
TIMEOUT_S = 900.0


class BenchError(RuntimeError):
    pass


# --------------------------------------------------------------------------- set-up

def load_spec() -> dict:
    return yaml.safe_load(paths.SPEC_YAML.read_text())


def load_operating(cell: str) -> dict:
    table = yaml.safe_load(paths.SIZING.read_text())
    try:
        op = table["cells"][cell]["operating"]
    except KeyError as exc:
        raise BenchError(f"no operating point for cell {cell} in the sizing table") from exc
    for key in ("ibias_uA", "vicm_V", "vocm_V"):
        if key not in op:
            raise BenchError(f"sizing table: cells.{cell}.operating.{key} missing")
    return op


def _row(spec: dict, row_id: str) -> dict:
    for r in spec["rows"]:
        if r["id"] == row_id:
            return r
    raise BenchError(f"specification table has no row {row_id}")


def fmt_num(x: float) -> str:
    return f"{x:g}"


def cond_name(corner: str, temp_C: float, vdd_V: float) -> str:
    t = f"m{-temp_C:g}" if temp_C < 0 else f"{temp_C:g}"
    return f"{corner}_{t}C_{vdd_V:g}V"


def conditions_for(set_name: str, spec: dict) -> tuple[list[dict], dict]:
    """PVT conditions and the Monte Carlo set-up of a set (ci or study)."""
    if set_name == "ci":
        conds = [dict(c) for c in spec["ci"]["conditions"]]
        mc = dict(spec["ci"]["monte_carlo"])
    elif set_name == "study":
        c = spec["conditions"]
        conds = [{"corner": k, "temp_C": t, "vdd_V": v}
                 for k in c["corners"] for t in c["temperatures_C"] for v in c["supplies_V"]]
        mc = dict(c["monte_carlo"])
    else:
        raise BenchError(f"unknown set {set_name!r} (ci or study)")
    for cd in conds:
        cd["section"] = cd["corner"]
        cd["name"] = cond_name(cd["corner"], cd["temp_C"], cd["vdd_V"])
    mc["name"] = cond_name(mc["section"], mc["temp_C"], mc["vdd_V"]) + "_mc"
    return conds, mc


def fill(template: str, subs: dict) -> str:
    out = template
    for k, v in subs.items():
        out = out.replace(f"@@{k}@@", str(v))
    left = sorted(set(re.findall(r"@@(\w+)@@", out)))
    if left:
        raise BenchError(f"template placeholders left unfilled: {', '.join(left)}")
    return out


def prepare_dut(netlist: Path, cell: str, run_dir: Path) -> Path:
    """Copy the DUT netlist into the run folder, without any `.end` line (an `.end` in an
    included file would end the deck). The netlist must define `.subckt <cell>`."""
    text = Path(netlist).read_text()
    if not re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\b", text, re.I | re.M):
        raise BenchError(f"{netlist} defines no .subckt {cell}")
    keep = [l for l in text.splitlines() if not re.match(r"^\s*\.end\s*$", l, re.I)]
    run_dir.mkdir(parents=True, exist_ok=True)
    dut = run_dir / "dut.spice"
    dut.write_text("\n".join(keep) + "\n")
    copy, _ = bench_copy(dut, cell)
    dut.write_text("\n".join(keep) + "\n" + copy)
    return dut


# --------------------------------------------------------------------------- the DUT's devices

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np])fet_\w+$", re.I)


def dut_devices(dut: Path, cell: str) -> tuple[list[str], list[dict]]:
    """Ports of `.subckt cell` and its device lines (X or M) in a DUT netlist: name, the
    first four nodes (drain, gate, source, body) and model."""
    from . import spice
    try:
        sub = spice.subckt_file(dut, cell)
        devs = [d for d in spice.devices(sub["lines"]) if len(d["nodes"]) >= 4]
    except spice.SpiceError as exc:
        raise BenchError(f"{dut}: {exc}") from exc
    return sub["ports"], [{"name": d["name"], "nodes": d["nodes"][:4], "model": d["model"]} for d in devs]


def _base(node: str) -> str:
    """The net an extracted node belongs to (Magic names them NET, NET.tN, NET.nN)."""
    return node.split(".")[0].lower()


def vdd_devices(ports: list[str], devs: list[dict]) -> list[dict]:
    """The MOS devices whose drain or source sits on the VDD port's net. VDD is the highest
    node of the cell, so a device with one of its two channel terminals there draws the
    magnitude of its drain current from VDD, whichever way the extraction named its drain
    and source (Magic may swap them, and BSIM reports [id] in the device's own sense);
    a device with both on VDD (a dummy) draws none and is counted with weight 0. A device
    of another kind on VDD raises: its share could not be counted."""
    vdd = [p for p in ports if p.lower() == "vdd"]
    if len(vdd) != 1:
        raise BenchError(f"the DUT has {len(vdd)} ports named VDD")
    out = []
    for d in devs:
        on = [_base(n) == "vdd" for n in d["nodes"][:3:2]]     # drain, source
        if not any(on):
            continue
        if not MOS_MODEL.match(d["model"]):
            raise BenchError(f"device {d['name']} ({d['model']}) on VDD: no method to count its current")
        out.append({**d, "weight": 0.0 if all(on) else 1.0,
                    "vector": f"@m.x1.{d['name'].lower()}.m{d['model'].lower()}[id]"})
    if not out:
        raise BenchError("no MOS device sits on the VDD net")
    return out


def device_current_blocks(vdevs: list[dict]) -> dict:
    """Per operating point (zero, pos, neg), control-script lines that print each VDD-net
    device's drain current there (result names idev_<point>_<i>_A)."""
    blocks = {}
    for pt in POINTS:
        lines = []
        for i, d in enumerate(vdevs):
            lines.append(f"let idv = {d['vector']}")
            lines.append(f'echo "CAPSHARE idev_{pt}_{i}_A = $&idv"')
        blocks[pt] = "\n".join(lines)
    return blocks


def idd_from_devices(vals: dict, vdevs: list[dict], tag: str, ibias_A: float) -> float:
    """The current drawn from VDD at one servo point, from the devices' drain currents and
    the bench's IBIAS (pushed from the VDD node), in A."""
    total = ibias_A
    for i, d in enumerate(vdevs):
        total += d["weight"] * abs(_f(vals, f"idev_{tag}_{i}_A"))
    return total


# --------------------------------------------------------------------------- the bench copy

PROBE_SUFFIX = "__cmprobe"          # the bench copy's subcircuit: <cell>__cmprobe
SENSE_NETS = {"p": "outp", "n": "outn"}
WELL_NETS = ("outp", "outn", "vcm")  # bulk nets whose device currents the bench reads
TERM_NAMES = ("drain", "gate", "source", "bulk")


def bench_copy(dut: Path, cell: str) -> tuple[str, dict]:
    """A bench copy of the DUT's subcircuit, `.subckt <cell>__cmprobe <ports> INJVP INJVN INJIP
    INJIN`:

    - the common-mode loop's break: every MOS gate or bulk terminal on the net OUTP (OUTN)
      (in an extracted netlist, a node whose base name before the dot is OUTP), never a
      drain or source, is moved to a new node cmx_p (cmx_n); the probe joins it back to the
      original node of the first such terminal (sorted by device name): a 0 V ammeter
      VCMY_<s> from cmy_<s> to that node (its current is the current from the probe into
      the driving side), a voltage-controlled voltage source ECMV_<s> from cmy_<s> to cmx_<s>
      injecting v(INJV<S>) in series (voltage injection), and a voltage-controlled current
      source GCMI_<s> pushing v(INJI<S>) amperes into cmx_<s> (current injection). Each side
      has its own injections; the common-mode injection is the sum of a run on each side
      (the AC analysis is linear). In an extracted netlist whose
      sense terminals sit on several nodes of one net, they are all joined at cmx_<s>, which
      bypasses the parasitic resistance between those nodes (a gate or well lead's).
    - the wells: every MOS device whose bulk is on OUTP, OUTN or VCM gets its bulk on a node
      of its own, wb_<device>, joined to its net (or to cmx_<s> for a sense bulk) by a 0 V
      ammeter VWB_<device> whose current is the current into the device's bulk terminal.

    At DC and with every injection at 0 the copy is the DUT. Returns the text and a record of the
    moved terminals, the probe's anchor nodes and the well devices."""
    from . import spice
    try:
        sub = spice.subckt_file(dut, cell)
    except spice.SpiceError as exc:
        raise BenchError(f"{dut}: {exc}") from exc
    lines = sub["lines"]
    sense = {s: [] for s in SENSE_NETS}
    wells, out = [], []
    rows = []
    for line in lines:
        tok = spice.tokens(line)
        kind = tok[0][:1].lower()
        pos = [i for i, t in enumerate(tok) if i > 0 and "=" not in t]
        is_mos = kind in "xm" and len(pos) >= 5 and MOS_MODEL.match(tok[pos[-1]])
        rows.append((tok, pos, bool(is_mos)))
    for tok, pos, is_mos in rows:
        if not is_mos:
            continue
        name = tok[0]
        for k in (1, 3):                    # gate, bulk: never drain or source
            node = tok[pos[k]]
            for s, net in SENSE_NETS.items():
                if _base(node) == net:
                    sense[s].append({"device": name, "terminal": TERM_NAMES[k], "node": node})
    for s in SENSE_NETS:
        if not sense[s]:
            raise BenchError(f"{dut}: no MOS gate or bulk terminal on {SENSE_NETS[s].upper()}: "
                             "nothing senses that output, so there is no common-mode loop to break")
        sense[s].sort(key=lambda t: (t["device"].lower(), t["terminal"]))
    anchor = {s: sense[s][0]["node"] for s in SENSE_NETS}
    for tok, pos, is_mos in rows:
        tok = list(tok)
        if is_mos:
            name = tok[0]
            model = tok[pos[-1]]
            moved = {}
            for k in (1, 3):
                for s, net in SENSE_NETS.items():
                    if _base(tok[pos[k]]) == net:
                        moved[k] = f"cmx_{s}"
            bnode = tok[pos[3]]
            if _base(bnode) in WELL_NETS:
                side = moved.get(3, bnode)
                wb = f"wb_{name.lower()}"
                out.append(f"VWB_{name} {side} {wb} 0")
                wells.append({"name": name, "model": model, "net": _base(bnode).upper(),
                              "node": bnode, "sense": 3 in moved,
                              "ammeter": f"v.x1.vwb_{name.lower()}",
                              "device": f"@m.x1.{name.lower()}.m{model.lower()}"})
                moved[3] = wb
            for k, n in moved.items():
                tok[pos[k]] = n
        out.append(" ".join(tok))
    for s in SENSE_NETS:
        out += [f"VCMY_{s} cmy_{s} {anchor[s]} 0",
                f"ECMV_{s} cmx_{s} cmy_{s} INJV{s.upper()} 0 1",
                f"GCMI_{s} 0 cmx_{s} INJI{s.upper()} 0 1"]
    name = cell + PROBE_SUFFIX
    text = "\n".join([f"* bench copy of {cell} (capshare/bench.py bench_copy): common-mode loop "
                      "probe and well ammeters", f".subckt {name} " + " ".join(sub["ports"]) + " INJVP INJVN INJIP INJIN"]
                     + out + [f".ends {name}"]) + "\n"
    return text, {"subckt": name, "sense": sense, "anchor": anchor, "wells": wells}


def well_blocks(wells: list[dict], prefix: str = "") -> dict:
    """Per operating point, control-script lines that print each well device's bulk current
    two ways: its own junction current vectors (ibs + ibd + isub: the current out of its
    bulk terminal, for a pfet) and the 0 V ammeter in its bulk lead (minus the current into
    the bulk). Result names <prefix>well_<point>_<i>_dev_A and <prefix>well_<point>_<i>_amm_A
    (prefix: mc<k>_ in a Monte Carlo sample)."""
    blocks = {}
    for pt in POINTS:
        lines = []
        for i, w in enumerate(wells):
            if "pfet" not in w["model"].lower():
                raise BenchError(f"well device {w['name']} ({w['model']}): the sign of its junction "
                                 "current vectors is checked for pfets only")
            d = w["device"]
            lines.append(f"let wlv = {d}[ibs] + {d}[ibd] + {d}[isub]")
            lines.append(f'echo "CAPSHARE {prefix}well_{pt}_{i}_dev_A = $&wlv"')
            lines.append(f"let wla = -i({w['ammeter']})")
            lines.append(f'echo "CAPSHARE {prefix}well_{pt}_{i}_amm_A = $&wla"')
        blocks[pt] = "\n".join(lines)
    return blocks


# --------------------------------------------------------------------------- starting points

def read_op_dump(path: Path) -> dict[str, float]:
    """Node voltages written by `print all > op_<point>.txt` (lines `name = value`); device
    quantities (m.*, names with #) are left out."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no schematic operating point to start from: {path} missing "
                         "(run the schematic view's benches of the same set first)")
    op = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        k, eq, v = line.partition("=")
        if not eq:
            raise BenchError(f"unparsed line in {path}: {line!r}")
        k = k.strip().lower()
        if k.startswith("m.") or "#" in k:
            continue
        try:
            op[k] = float(v)
        except ValueError as exc:
            raise BenchError(f"unparsed value in {path}: {line!r}") from exc
    if not op:
        raise BenchError(f"{path} holds no node voltage")
    return op


def _instance_ports(deck: str, inst: str) -> list[str]:
    for line in deck.splitlines():
        f = line.split()
        if f and f[0].lower() == inst:
            return [x.lower() for x in f[1:-1]]
    raise BenchError(f"the bench deck has no instance {inst}")


def nodeset_lines(deck: str, ports: list[str], nodes: set[str], op: dict[str, float],
                  inst_nodes: dict | None = None, unnamed_ok: dict | None = None) -> str:
    """`.nodeset` lines for every node of the DUT instances X1 and X2 (and the outer nets
    that carry a capacitance: the outputs, IBIAS and the servo's node vs), from the
    schematic's solution `op`, mapped by net name. A net of the extracted view that the
    schematic lacks raises: the two views would not be the same circuit. inst_nodes: an
    instance's own node set where it differs (X1, the bench copy, lacks a node that only a
    moved terminal used). unnamed_ok: nodes that may lack a schematic voltage (the joints
    between the series segments of one kit resistor, which the schematic draws as one
    device), each with a function giving its starting value (joint_estimates) or None."""
    lines = []
    for inst in ("x1", "x2"):
        outer = dict(zip([p.lower() for p in ports], _instance_ports(deck, inst)))
        for n in sorted((inst_nodes or {}).get(inst, nodes)):
            b = _base(n)
            if n.lower() in outer:
                continue                      # a port: the outer net, set below
            key = outer[b] if b in outer else f"{inst}.{b}"
            if key not in op:
                if n.lower() in (unnamed_ok or {}):
                    est = unnamed_ok[n.lower()](inst, outer, op)
                    if est is not None:
                        lines.append(f".nodeset v({inst}.{n.lower()})={est:.9g}")
                    continue
                raise BenchError(f"net {b} of the extracted view has no voltage in the schematic's solution")
            lines.append(f".nodeset v({inst}.{n.lower()})={op[key]:.9g}")
        for p in ("outp", "outn", "ibias"):
            key = outer[p]
            lines.append(f".nodeset v({key})={op[key]:.9g}")
    lines.append(f".nodeset v(vs)={op['vs']:.9g}")
    return "\n".join(lines)


def _parasitic_nodes(dut: Path, cell: str) -> set[str]:
    """Nodes of R and C elements inside .subckt cell (the extracted view's internal nodes
    that no device touches)."""
    from . import spice
    try:
        lines = spice.subckt_file(dut, cell)["lines"]
    except spice.SpiceError as exc:
        raise BenchError(f"{dut}: {exc}") from exc
    out = set()
    for line in lines:
        f = line.split()
        if f[0][:1].lower() in "rc" and len(f) >= 4:
            out.update(f[1:3])
    return out


def convergence(out: str) -> dict:
    """How ngspice reached its operating points: counts of each fallback it started, and the
    total Newton iterations when the deck printed them (`rusage totiter`)."""
    rec = {k: len(p.findall(out)) for k, p in CONVERGENCE_NOTES.items()}
    its = re.findall(r"Total iterations\s*=\s*(\d+)", out)
    rec["iterations"] = int(its[-1]) if its else None
    rec["fallback"] = any(rec[k] for k in CONVERGENCE_NOTES)
    return rec


PHYSICAL_MARGIN_V = 0.5   # a node more than this outside VSS..VDD is not a physical solution


def check_physical(op: dict[str, float], vdd: float, where: str) -> None:
    """Every node voltage of an operating point within VSS - PHYSICAL_MARGIN_V and
    VDD + PHYSICAL_MARGIN_V (the bench's other sources excepted: its servo and probe nodes,
    which are not the cell's); a solution outside is not physical (a poly resistor model
    with a voltage coefficient can be solved at hundreds of volts across it) and fails."""
    bad = {n: v for n, v in op.items()
           if (n.startswith(("x1.", "x2.")) or n in ("outp", "outn", "outpl", "outnl"))
           and not (-PHYSICAL_MARGIN_V <= v <= vdd + PHYSICAL_MARGIN_V)}
    if bad:
        worst = max(bad, key=lambda n: abs(bad[n]))
        raise BenchError(f"{where}: operating point not physical: {len(bad)} node(s) outside "
                         f"-{PHYSICAL_MARGIN_V:g} .. VDD + {PHYSICAL_MARGIN_V:g} V, e.g. {worst} = {bad[worst]:.4g} V")


def output_nodesets(op: dict, ports: list[str] | None = None) -> str:
    """The schematic view's starting point: the nodes the sizing table's operating.nodeset
    names, at its estimates, in both instances (a port of the cell by the instance's outer
    node, an internal net inside the instance). A cell whose CMFB has a high-gain internal
    node (ota_cmfb_bulk: its outputs and the control node CMC) needed them to solve its
    operating points from nothing: without them ngspice's gmin and source stepping failed at
    some corners. A cell without them starts from nothing (ota_cmfb_gatepair: its outputs
    set to the reference made some of its operating points fail instead). The extracted view
    replaces this by the schematic's solution (start_nodesets)."""
    hints = op.get("nodeset") or {}
    if not isinstance(hints, dict):
        raise BenchError(f"operating.nodeset {hints!r} is not a mapping of net to volts")
    ports = [p.upper() for p in (ports or OTA_PORTS)]
    lines = []
    for net, volts in hints.items():
        if (not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net)
                or isinstance(volts, bool) or not isinstance(volts, (int, float))
                or not math.isfinite(volts)):
            raise BenchError(f"operating.nodeset entry {net!r}: {volts!r} is not a net and a voltage")
        if net.upper() in ports:
            k = ports.index(net.upper())
            nodes = [X1_NODES[k], X2_NODES[k]]
            if ports[k] not in ("OUTP", "OUTN"):
                raise BenchError(f"operating.nodeset names port {net}, which the bench drives")
        else:
            nodes = [f"{inst}.{net.lower()}" for inst in ("x1", "x2")]
        lines += [f".nodeset v({n})={fmt_num(volts)}" for n in nodes]
    return "\n".join(lines)


# the OTA's ports and the bench's nodes on them, in the order of benches/ota_circuit.spice's
# X1 and X2 lines
OTA_PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS")
X1_NODES = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcm", "ibias")
X2_NODES = ("vddl", "vss", "inpl", "innl", "outpl", "outnl", "vcm", "ibiasl")


def circuit_subs(cell: str, cond: dict, dut: Path, op: dict, spec: dict, lib_path=None) -> dict:
    lib = ngspice.lib_line(cond["section"]) if lib_path is None else f".lib {lib_path} {cond['section']}"
    return {
        "CELL": cell, "COND": cond["name"], "LIB": lib, "TEMP": fmt_num(cond["temp_C"]),
        "DUT": dut.name, "VDD": fmt_num(cond["vdd_V"]), "VOCM": fmt_num(op["vocm_V"]),
        "IBIAS_A": fmt_num(op["ibias_uA"] * 1e-6), "VICM": fmt_num(op["vicm_V"]),
        "CLOAD": fmt_num(_row(spec, "phase_margin")["load_pF"] * 1e-12),
        "SERVO_GAIN": fmt_num(SERVO_GAIN), "SERVO_GAIN_SIDE": fmt_num(SERVO_GAIN_SIDE), "SERVO_LIMIT": fmt_num(SERVO_LIMIT_V),
        "VODPK": fmt_num(_row(spec, "output_cm")["vod_V"]), "NODESETS": output_nodesets(op),
        **step_subs(),
    }


def psrr_freq_hz(spec: dict) -> float:
    """The PSRR row's frequency (the specification's 1 kHz), in Hz."""
    return float(_row(spec, "psrr")["freq_kHz"]) * 1e3


def rejection_subs(subs: dict) -> dict:
    vdd = float(subs["VDD"])
    return {**REJ, "CM_STEP": fmt_num(REJ_CM_STEP_V), "VDD_HI": fmt_num(vdd + REJ_VDD_STEP_V),
            "VDD_LO": fmt_num(vdd - REJ_VDD_STEP_V), "REJ_VNTOL": fmt_num(REJ_VNTOL),
            "REJ_RELTOL": fmt_num(REJ_RELTOL)}


POINTS = ("zero", "pos", "neg")       # the servo's three operating points
SIDE_SIGN = {"pos": "", "neg": "-"}

# The common-mode step bench (benches/ota_cmstep.spice), at the Vod = 0 point of a PVT
# condition: times in s. The reference VCM steps by CMSTEP_V at STEP_T (rise STEP_TR); its
# window ends at STEP_END. Then both outputs are pulled toward VSS (ramp PULL_TR, held
# PULL_W) and released at DN_REL, window to DN_END; then toward VDD, released at UP_REL,
# window to UP_END. Each pull is IPULL_A per output, limited within about 50 mV of the rail.
# A recovery must end within its window (0.5 us for the step, 1 us after a pull) or the
# bench fails. TR_MAX: the step's overshoot agreed with the AC prediction within 0.4 points
# at 0.5 ns on ota_cmfb_gatepair (55 MHz loop), within 1.5 points at 2 ns.
CMSTEP = {"STEP_V": 0.005, "STEP_T": 20e-9, "STEP_TR": 1e-9, "STEP_END": 520e-9,
          "DN_T": 550e-9, "PULL_TR": 5e-9, "PULL_W": 200e-9, "DN_END": 1.76e-6,
          "UP_T": 1.8e-6, "UP_END": 3.01e-6, "IPULL_A": 1e-3,
          "TR_STEP": 1e-9, "TR_MAX": 0.5e-9, "TR_RSHUNT": 1e15}
# TR_RSHUNT: ngspice's rshunt (a resistor from every node to ground; 1e15 ohm carries 1 fA
# per volt) for the transient only, the deck's last analysis. Without it the transient of
# ota_cmfb_divider with its divider bypass capacitors stopped at 10 ps ("timestep too small")
# on the schematic at every condition of the CI set, in the bench copy X1 only (its probe
# puts ideal voltage sources into the loop of capacitors through the outputs, the followers,
# the bypasses and the Miller capacitors); with the shunts, or with one 1e15 ohm resistor
# from any of six nodes tried to ground, or with a 1 ohm resistor for the probe's 0 V
# ammeters, it ran (runs of 2026-12-18 on a copy of the deck).
CMSTEP["DN_REL"] = CMSTEP["DN_T"] + CMSTEP["PULL_TR"] + CMSTEP["PULL_W"] + CMSTEP["PULL_TR"]
CMSTEP["UP_REL"] = CMSTEP["UP_T"] + CMSTEP["PULL_TR"] + CMSTEP["PULL_W"] + CMSTEP["PULL_TR"]
# The step and pull transients run on the schematic view only: on the reduced extracted
# netlist of ota_cmfb_gatepair one such transient (1.5 us at a 0.5 ns step cap) had not
# finished after 900 s of CPU (the run time-out), against some 3 s on the schematic. The
# extracted view's common-mode loop is judged by its AC loop gain and phase margin.
STEP_VIEWS = ("sch",)
STEP_FIGURES = ("cm_step_overshoot_pct", "cm_step_recovery_s", "cm_pull_dn_recovery_s",
                "cm_pull_up_recovery_s")
STEP_NOT_RUN = ("not run on this view: the step transient runs on the schematic only (on the "
                "extracted netlist it did not finish within the run's time-out)")
STEP_BAND_FRAC = 0.05   # the small step has recovered within 5 % of its final change
PULL_BAND_V = 0.005     # a pull has recovered within 5 mV of the output CM before it
LOOP_FIGS = ("gain_db", "ugf_Hz", "pm_deg")


def _pwl(t0: float) -> str:
    c = CMSTEP
    pts = [(0.0, 0), (t0, 0), (t0 + c["PULL_TR"], 1), (t0 + c["PULL_TR"] + c["PULL_W"], 1),
           (t0 + 2 * c["PULL_TR"] + c["PULL_W"], 0)]
    return " ".join(f"{t:.6g} {v}" for t, v in pts)


def step_subs() -> dict:
    c = CMSTEP
    return {"CMSTEP_V": fmt_num(c["STEP_V"]), "CMSTEP_T": fmt_num(c["STEP_T"]),
            "CMSTEP_TR": fmt_num(c["STEP_TR"]), "IPULL_A": fmt_num(c["IPULL_A"]),
            "PULLDN_PWL": _pwl(c["DN_T"]), "PULLUP_PWL": _pwl(c["UP_T"]),
            "TR_STEP": fmt_num(c["TR_STEP"]), "TR_STOP": fmt_num(c["UP_END"]),
            "TR_MAX": fmt_num(c["TR_MAX"]), "DN_REF_T": fmt_num(c["DN_T"] - 10e-9),
            "UP_REF_T": fmt_num(c["UP_T"] - 10e-9), "DN_END_T": fmt_num(c["DN_END"]),
            "UP_END_T": fmt_num(c["UP_END"]), "DN_REL_T": fmt_num(c["DN_REL"]),
            "UP_REL_T": fmt_num(c["UP_REL"]), "PULL_BAND_V": fmt_num(PULL_BAND_V),
            "TR_RSHUNT": fmt_num(c["TR_RSHUNT"])}


def _block(name: str, prefix: str) -> str:
    return (BENCHES / name).read_text().replace("@@P@@", prefix)


def point_blocks(point: str, prefix: str = "", dev_lines: str = "", opdump: bool = False,
                 vs0: str = "{$op0}.vs0", with_ac: bool = True) -> str:
    """point_blocks_core, and on a PVT condition (with_ac) the common-mode loop block after
    the point. (The common-mode step block comes last in a condition's deck: corner_deck.)"""
    text = point_blocks_core(point, prefix, dev_lines, opdump, vs0, with_ac)
    if with_ac:
        text += _block("ota_cmloop.spice", prefix).replace("@@PT@@", point)
    return text


def point_blocks_core(point: str, prefix: str = "", dev_lines: str = "", opdump: bool = False,
                      vs0: str = "{$op0}.vs0", with_ac: bool = True) -> str:
    """Control-script text for one operating point of the servo. zero: the Vod = 0 point
    (ota_point_zero), its AC, loop-gain and fine sweep (ota_point_ac, a condition only) and
    the rejection block; pos / neg: ota_point_side at +-VODPK. dev_lines: the lines that
    print the VDD-net devices' drain currents there; opdump: write every node voltage of
    the point to op_<point>.txt; vs0: the servo's input at Vod = 0 (an expression, or a
    number from an earlier process) for the side window's width."""
    dump = f"print all > op_{point}.txt" if opdump else ""
    if point == "zero":
        text = _block("ota_point_zero.spice", prefix)
        if with_ac:
            text += _block("ota_point_ac.spice", prefix)
        text += _block("ota_rejection.spice", prefix)
        return text.replace("@@OPDUMP@@", dump).replace("@@IDEV@@", dev_lines)
    if point in SIDE_SIGN:
        return (_block("ota_point_side.spice", prefix).replace("@@OPDUMP@@", dump)
                .replace("@@IDEV@@", dev_lines).replace("@@SIDE@@", point)
                .replace("@@SGN@@", SIDE_SIGN[point]).replace("@@VS0@@", vs0))
    raise BenchError(f"unknown operating point {point!r}")


def corner_deck(subs: dict, points=POINTS, dev_blocks: dict | None = None, opdump: bool = False,
                vs0: str = "{$op0}.vs0", with_step: bool = True) -> str:
    """The deck of one PVT condition solving the servo's operating points `points` (all
    three on the schematic; one on the extracted netlist). dev_blocks: per point, the lines
    that print the VDD-net devices' drain currents (device_current_blocks). with_step: the
    common-mode step transient at Vod = 0."""
    body = "\n".join(point_blocks(pt, "", (dev_blocks or {}).get(pt, ""), opdump, vs0)
                      for pt in points)
    if with_step and "zero" in points:
        # the deck's last analyses: the step block sets its own servo state, and the
        # transient's node shunts (TR_RSHUNT) reach no other figure
        body += "\n" + _block("ota_cmstep.spice", "")
    text = (BENCHES / "ota_circuit.spice").read_text() + (BENCHES / "ota_corner.spice").read_text()
    return fill(text.replace("@@POINTS@@", body), {**subs, **AC, **CM_AC, **SWEEP, **rejection_subs(subs)})


def mc_deck(subs: dict, seed: int, first: int, last: int, points=POINTS,
            vs0: dict | None = None, dev_blocks: dict | None = None) -> str:
    """The Monte Carlo deck for samples first..last-1 solving the operating points `points`
    of each sample. vs0: per sample, the servo's input at Vod = 0 from an earlier process
    (the side points of the extracted view); else the sample's own Vod = 0 point."""
    body = []
    if vs0 is not None and "zero" not in points:
        # the sample's Vod = 0 input, found by the process that solved it
        for k in range(first, last):
            body.append(f"if k = {k}\nlet vs0k = {vs0[k]:.12g}\nend")
        vsx = "vs0k"
    else:
        vsx = "{$op0}.vs0"
    body += [point_blocks(pt, "mc{$kk}_", (dev_blocks or {}).get(pt, ""), False, vsx, with_ac=False)
             for pt in points]
    text = (BENCHES / "ota_circuit.spice").read_text() + (BENCHES / "ota_mc.spice").read_text()
    text = text.replace("@@SAMPLE@@", "\n".join(body))
    return fill(text, {**subs, **SWEEP, **rejection_subs(subs), "SEED": str(int(seed)),
                       "FIRST": str(int(first)), "LAST": str(int(last))})


def mc_chunks(runs: int, jobs: int) -> list[tuple[int, int]]:
    """Contiguous ranges [first, last) of Monte Carlo samples, one per process."""
    n = max(1, min(int(runs), int(jobs)))
    edges = [round(i * runs / n) for i in range(n + 1)]
    return [(edges[i], edges[i + 1]) for i in range(n) if edges[i + 1] > edges[i]]


# --------------------------------------------------------------------------- analysis

def read_dat(path: Path) -> dict[str, np.ndarray]:
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"missing data file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"data file {path} holds fewer than two rows")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in l.split()] for l in lines[1:] if l.strip()])
    except ValueError as exc:
        raise BenchError(f"unparsed line in {path}: {exc}") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"data file {path}: {data.shape} does not match header {names}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"data file {path} holds a non-finite value")
    return {n: data[:, i] for i, n in enumerate(names)}


def slope_at_zero(vid: np.ndarray, vod: np.ndarray, window_V: float = 0.15) -> float:
    """dVod/dVid where Vod crosses 0, from a cubic fit of the sweep points near it."""
    sel = np.abs(vod) <= window_V
    if sel.sum() < 5:
        raise BenchError(f"fine sweep holds {int(sel.sum())} points with |Vod| <= {window_V} V (need 5)")
    if not (vod.min() < 0 < vod.max()):
        raise BenchError("fine sweep does not cross Vod = 0")
    x0 = float(np.mean(vid[sel]))
    xs = (vid[sel] - x0)
    scale = float(np.max(np.abs(xs))) or 1.0
    p = np.polyfit(xs / scale, vod[sel], 3)
    roots = [r.real for r in np.roots(p) if abs(r.imag) < 1e-9 and -1.0 <= r.real <= 1.0]
    if not roots:
        raise BenchError("fine sweep fit has no Vod = 0 crossing in range")
    r = min(roots, key=abs)
    return float(np.polyval(np.polyder(p), r) / scale)


def interp_at(vod: np.ndarray, y: np.ndarray, target: float):
    """y where vod crosses target (linear between the two neighbouring points), or None
    when the sweep does not cross the target."""
    d = vod - target
    idx = np.where(np.sign(d[:-1]) * np.sign(d[1:]) <= 0)[0]
    idx = [i for i in idx if d[i] != d[i + 1]]
    if not idx:
        return None
    i = idx[0]
    f = d[i] / (d[i] - d[i + 1])
    return float(y[i] + f * (y[i + 1] - y[i]))


def loop_crossing(freq: np.ndarray, t_re: np.ndarray, t_im: np.ndarray) -> tuple[float, float]:
    """Unity-gain frequency and phase margin of a loop gain T(f) (numpy, log interpolation)."""
    t = t_re + 1j * t_im
    mag = np.abs(t)
    if not mag[0] > 1.0:
        raise BenchError(f"loop gain at {freq[0]:g} Hz is {mag[0]:.3g}, not above 1")
    below = np.where(mag <= 1.0)[0]
    if len(below) == 0:
        raise BenchError("loop gain never falls to 1 in the swept band")
    i = int(below[0])
    lf = np.log10(freq[i - 1:i + 1])
    lm = np.log10(mag[i - 1:i + 1])
    lf0 = lf[0] + (0.0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])
    ph = np.degrees(np.unwrap(np.angle(t)))
    ph0 = ph[i - 1] + (lf0 - lf[0]) * (ph[i] - ph[i - 1]) / (lf[1] - lf[0])
    return float(10 ** lf0), float(180.0 + ph0)


# --------------------------------------------------------------------------- common-mode loop

def _cmplx(d: dict, re_: str, im: str) -> np.ndarray:
    return d[re_] + 1j * d[im]


PROBE_RUNS = {"vp": (0.0, 0.0), "vn": (0.0, 0.0), "ip": (1.0, 0.0), "in": (0.0, 1.0)}
PROBE_COLS = ("frequency", "xpr", "xpi", "xnr", "xni", "ypr", "ypi", "ynr", "yni", "ipr", "ipi", "inr", "ini")


def probe_runs(run_dir: Path, pt: str) -> dict:
    """The four AC runs of the probe at one point (cmloop_<run>_<pt>.dat): per run, per side
    (rows p, n) the sense node's voltage x, the driving node's voltage y, the current iy from
    the probe into the driving side and ix into the sense terminals (the current injected on
    that side in that run, less iy)."""
    out, f = {}, None
    for run, inj in PROBE_RUNS.items():
        d = read_dat(run_dir / f"cmloop_{run}_{pt}.dat")
        miss = [c for c in PROBE_COLS if c not in d]
        if miss:
            raise BenchError(f"cmloop_{run}_{pt}.dat lacks {miss}")
        if f is None:
            f = d["frequency"]
        elif not np.array_equal(f, d["frequency"]):
            raise BenchError("the probe's AC runs do not share one frequency grid")
        x = np.array([_cmplx(d, "xpr", "xpi"), _cmplx(d, "xnr", "xni")])
        y = np.array([_cmplx(d, "ypr", "ypi"), _cmplx(d, "ynr", "yni")])
        iy = np.array([_cmplx(d, "ipr", "ipi"), _cmplx(d, "inr", "ini")])
        ix = np.array(inj)[:, None] - iy
        out[run] = {"x": x, "y": y, "iy": iy, "ix": ix}
    out["f"] = f
    return out


def cm_probe_data(runs: dict) -> dict:
    """The common-mode injection synthesised from the per-side runs (the AC analysis is
    linear: a run on each side together is the same injection on both): per injection kind
    the sense nodes' mean voltage x, the driving nodes' mean voltage y, the total current from
    the probe into the driving side iy and into the sense terminals ix."""
    out = {"f": runs["f"]}
    for tag, (a, b) in (("v", ("vp", "vn")), ("i", ("ip", "in"))):
        r = {k: runs[a][k] + runs[b][k] for k in ("x", "y", "iy", "ix")}
        out[tag] = {"x": r["x"].mean(axis=0), "y": r["y"].mean(axis=0),
                    "iy": r["iy"].sum(axis=0), "ix": r["ix"].sum(axis=0)}
    return out


def loop_mimo(runs: dict) -> np.ndarray:
    """The loop gain of the two sense breaks together, exact whether or not the two sides are
    alike: the admittance matrix of the network seen from the probe's four nodes
    (x_p, x_n, y_p, y_n), [ix; iy] = Y [x; y], is solved from the four runs; with its blocks
    Yxx, Yxy, Yyx, Yyy, the closed loop's node admittance is Ycl = Yxx + Yxy + Yyx + Yyy and
    the loop-free one (the forward transmission Yyx replaced by the reverse one's transpose,
    so a reciprocal network has no loop gain) Y0 = Yxx + Yyy + Yxy + Yxy^T; the return
    difference is det(Ycl) / det(Y0) = 1 + T. With one side only this is the two-port form
    (y21 - y12) / (y11 + y22 + 2 y12); when one control node carries the whole loop (the loop
    matrix has rank 1) T is the sum of the two sides' loop gains."""
    order = ("vp", "vn", "ip", "in")
    V = np.stack([np.concatenate([runs[r]["x"], runs[r]["y"]]) for r in order], axis=1)   # (4, 4, N)
    I = np.stack([np.concatenate([runs[r]["ix"], runs[r]["iy"]]) for r in order], axis=1)
    V, I = np.moveaxis(V, -1, 0), np.moveaxis(I, -1, 0)                                     # (N, 4, 4)
    try:
        # Y V = I  ->  V^T Y^T = I^T
        Y = np.swapaxes(np.linalg.solve(np.swapaxes(V, 1, 2), np.swapaxes(I, 1, 2)), 1, 2)
    except np.linalg.LinAlgError as exc:
        raise BenchError("the probe's four runs do not determine the admittance matrix") from exc
    yxx, yxy, yyx, yyy = Y[:, :2, :2], Y[:, :2, 2:], Y[:, 2:, :2], Y[:, 2:, 2:]
    ycl = yxx + yxy + yyx + yyy
    y0 = yxx + yyy + yxy + np.swapaxes(yxy, 1, 2)
    return np.linalg.det(ycl) / np.linalg.det(y0) - 1.0


def loop_middlebrook(p: dict) -> np.ndarray:
    """Middlebrook's voltage and current injections combined at one break (p: cm_probe_data,
    or one side's quantities):
    Tv = -y/x (voltage run), Ti = iy/ix (current run), T = (Tv Ti - 1) / (Tv + Ti + 2)."""
    tv = -p["v"]["y"] / p["v"]["x"]
    ti = p["i"]["iy"] / p["i"]["ix"]
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def loop_sides(runs: dict) -> np.ndarray:
    """The independent figure of loop_mimo: Middlebrook's voltage and current injections
    combined on each side alone (the other side's probe at zero, so its loop closed),
    T_s = (Tv Ti - 1) / (Tv + Ti + 2), exact for that single break; then the two combined
    as when one control node carries the whole loop (a rank-1 loop matrix L: T_p = L_pp /
    (1 + L_nn), T_n = L_nn / (1 + L_pp)), T = L_pp + L_nn = (T_p + T_n + 2 T_p T_n) /
    (1 - T_p T_n). A cell whose sides reach the outputs through more than one control node
    makes it differ from loop_mimo by det(L)."""
    t = {}
    for s, (vr, ir, k) in (("p", ("vp", "ip", 0)), ("n", ("vn", "in", 1))):
        tv = -runs[vr]["y"][k] / runs[vr]["x"][k]
        ti = runs[ir]["iy"][k] / runs[ir]["ix"][k]
        t[s] = (tv * ti - 1.0) / (tv + ti + 2.0)
    return (t["p"] + t["n"] + 2.0 * t["p"] * t["n"]) / (1.0 - t["p"] * t["n"])


def loop_voltage_matrix(runs: dict) -> np.ndarray:
    """The loop gain from the two voltage-injection runs alone, for any number of control
    nodes: with the injection on side j the sense voltages x and the driving sides' voltages
    y; the loop matrix L = -Y X^-1 (y = -L x when the probe is closed) and T = det(I + L) - 1.
    Exact where the sense terminals draw no current (Middlebrook's current injection then
    gives Ti = iy/ix without bound); otherwise in error by about |T / Ti| (sense_ti)."""
    X = np.moveaxis(np.stack([runs["vp"]["x"], runs["vn"]["x"]], axis=1), -1, 0)   # (N, 2, 2)
    Y = np.moveaxis(np.stack([runs["vp"]["y"], runs["vn"]["y"]], axis=1), -1, 0)
    try:
        L = -Y @ np.linalg.inv(X)
    except np.linalg.LinAlgError as exc:
        raise BenchError("the probe's voltage runs do not determine the loop matrix") from exc
    return np.linalg.det(np.eye(2) + L) - 1.0


def sense_ti(runs: dict) -> np.ndarray:
    """Middlebrook's Ti = iy / ix on each side (rows p, n) from that side's current run: how
    little current the sense terminals draw against the driving side (at each frequency)."""
    return np.array([runs["ip"]["iy"][0] / runs["ip"]["ix"][0],
                     runs["in"]["iy"][1] / runs["in"]["ix"][1]])


def vmat_error_db(runs: dict, t0: complex) -> float:
    """The error of loop_voltage_matrix at the lowest frequency, in dB, as Middlebrook's
    single-break formula gives it (T = Tv Ti / (Tv + Ti) for large Tv, Ti): the greatest over
    the two sides of |20 log10 |1 + T / Ti||. A capacitive sense (Ti imaginary) errs in the
    second order of T / Ti, a conducting one (Ti real) in the first."""
    ti = sense_ti(runs)[:, 0]
    return max(abs(20.0 * math.log10(abs(1.0 + t0 / x))) if x != 0 else math.inf for x in ti)


# The DC loop gain's independent figure: loop_sides assumes one control node carries the loop
# (a rank-1 loop matrix), and errs by det(L) where a second path exists: on ota_cmfb_divider's
# extracted netlist at Vod = +-0.8 V (a loop gain of some 90 dB) it was 0.3 to 5.3 dB from
# loop_mimo (bench run 20261218T000010Z of the CI set; the Sparse 1.3 solver in place of KLU
# gave the same figures), while loop_voltage_matrix agreed with loop_mimo within 0.01 dB at
# every point of every gate-sensed cell. So where loop_voltage_matrix's estimated error
# (vmat_error_db) is at most VMAT_MAX_ERR_DB, CM_TOL's 1 dB, the DC gain is checked against
# it; elsewhere (the bulk-driven sense, whose junctions conduct: estimates of 7.7 to 124 dB
# in the CI set) against loop_sides. The estimate is pessimistic for a gate sense: over the
# 135 points of ota_cmfb_divider's extracted view in a study (2026-12-18, stopped) it reached
# 0.47 dB while loop_voltage_matrix and loop_mimo agreed within 0.005 dB at every point. The
# unity-gain frequency and phase margin are checked against loop_sides at its last unity
# crossing (loop_figures_last), where |T| is near 1 and the rank-1 error is small: in that
# study within 0.22 % and 0.23 deg of loop_mimo's at every point.
VMAT_MAX_ERR_DB = 1.0


def gain_independent(runs: dict, t_sides: np.ndarray) -> tuple[np.ndarray, str]:
    """The DC loop gain's independent loop gain and its method's name (vmat or sides)."""
    tv = loop_voltage_matrix(runs)
    if vmat_error_db(runs, tv[0]) <= VMAT_MAX_ERR_DB:
        return tv, "vmat"
    return t_sides, "sides"


def loop_figures(f: np.ndarray, t: np.ndarray) -> tuple[dict, str | None]:
    """DC loop gain (dB, at the lowest frequency), unity-gain frequency and phase margin of
    a return ratio T(f); figures None and a reason when the loop does not regulate (|T| <= 1
    at the lowest frequency), is negative there (Re T < 0) or never falls to 1."""
    t0 = t[0]
    fig = {"gain_db": 20.0 * math.log10(abs(t0)) if abs(t0) > 0 else None,
           "ugf_Hz": None, "pm_deg": None}
    if not abs(t0) > 1.0:
        return fig, (f"common-mode loop gain at {f[0]:g} Hz is {abs(t0):.3g} (not above 1): the loop "
                     "does not regulate at this point, so it has no unity-gain crossing")
    if not t0.real > 0:
        return fig, (f"common-mode loop gain at {f[0]:g} Hz is {t0:.3g}, negative: no phase "
                     "margin (a sign error in the loop, or an open loop with a right-half-plane pole)")
    try:
        fig["ugf_Hz"], fig["pm_deg"] = loop_crossing(f, t.real, t.imag)
    except BenchError as exc:
        return fig, str(exc)
    return fig, None


def loop_figures_last(f: np.ndarray, t: np.ndarray) -> dict:
    """The DC loop gain (dB, at the lowest frequency), and the unity-gain frequency and phase
    margin at the last unity crossing of |T| (the highest frequency at which it falls
    through 1), its phase from the two points around it (PM within -180..180 deg); None
    where |T| never falls through 1. The independent figure's form (loop_sides): its
    composition divides by 1 - Tp Tn, which where the loop gain is high (near 100 dB) is some
    1e-4 and may change sign at the lowest frequencies without touching the crossing (on
    ota_cmfb_divider's extracted netlist at Vod = +-0.8 V at -40 C: study run of 2026-12-18,
    stopped), so no condition is put on the low end here."""
    t = np.asarray(t)
    mag = np.abs(t)
    fig = {"gain_db": 20.0 * math.log10(mag[0]) if mag[0] > 0 else None, "ugf_Hz": None, "pm_deg": None}
    above = np.where(mag > 1.0)[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        return fig
    i = int(above[-1]) + 1
    lf = np.log10(f[i - 1:i + 1])
    lm = np.log10(mag[i - 1:i + 1])
    lf0 = lf[0] + (0.0 - lm[0]) * (lf[1] - lf[0]) / (lm[1] - lm[0])
    ph = np.degrees(np.unwrap(np.angle(t[i - 1:i + 1])))
    ph0 = ph[0] + (lf0 - lf[0]) * (ph[1] - ph[0]) / (lf[1] - lf[0])
    fig["ugf_Hz"] = float(10 ** lf0)
    fig["pm_deg"] = float((180.0 + ph0 + 180.0) % 360.0 - 180.0)
    return fig


def analyse_cmloop(run_dir: Path, points=POINTS) -> dict:
    """The common-mode loop figures of a condition at each servo point, from the probe's
    four runs: figures cm_<point>_<gain_db|ugf_Hz|pm_deg> (loop_mimo, the two sense breaks
    together), independent figures cm_<point>_<...>_sides (loop_sides), and cm_pm_deg, the
    least phase margin over the points. As information, cm_<point>_<...>_cminj: Middlebrook's
    combined formula on the common-mode injection (the same injection on both sides), which
    equals the figure at Vod = 0 (a symmetric circuit) and at Vod = +-0.8 V is a single-loop
    view of two unlike sides that need not describe the loop (on ota_cmfb_bulk at ss, -40 C,
    1.62 V it gave a negative gain at 1 Hz while the loop is stable)."""
    fig, ind, unreached, checks = {}, {}, {}, []
    for pt in points:
        runs = probe_runs(run_dir, pt)
        f = runs["f"]
        a, why_a = loop_figures(f, loop_mimo(runs))
        t_sides = loop_sides(runs)
        b = loop_figures_last(f, t_sides)
        c, why_c = loop_figures(f, loop_middlebrook(cm_probe_data(runs)))
        tg, how = gain_independent(runs, t_sides)
        g = {"gain_db": 20.0 * math.log10(abs(tg[0])) if abs(tg[0]) > 0 else None}
        ind[f"cm_{pt}_gain_db_vmat"] = (20.0 * math.log10(abs(tg[0])) if how == "vmat" else None)
        ind[f"cm_{pt}_gain_db_method"] = how
        for k in LOOP_FIGS:
            fig[f"cm_{pt}_{k}"] = a[k]
            ind[f"cm_{pt}_{k}_sides"] = b[k]
            ind[f"cm_{pt}_{k}_cminj"] = c[k]
            if a[k] is None:
                unreached[f"cm_{pt}_{k}"] = why_a or "no value"
            if k == "gain_db":
                checks.append(compare_cm(f"cm_{pt}_{k}", a[k], g[k], k, how))
            else:
                checks.append(compare_cm(f"cm_{pt}_{k}", a[k], b[k], k))
        if why_c:
            ind[f"cm_{pt}_cminj_note"] = why_c
    pms = [fig[f"cm_{pt}_pm_deg"] for pt in points]
    fig["cm_pm_deg"] = least_of(pms)
    if fig["cm_pm_deg"] is None:
        unreached["cm_pm_deg"] = "; ".join(sorted({unreached[f"cm_{pt}_pm_deg"] for pt in points
                                                   if f"cm_{pt}_pm_deg" in unreached}))
    ind["cm_pm_deg_sides"] = least_of([ind[f"cm_{pt}_pm_deg_sides"] for pt in points])
    checks.append(compare_cm("cm_pm_deg", fig["cm_pm_deg"], ind["cm_pm_deg_sides"], "pm_deg"))
    return {"figures": fig, "independent": ind, "unreached": unreached, "checks": checks}


def least_of(vals):
    """The least of values; None when any is None (an unreached point is the worst)."""
    if any(v is None for v in vals):
        return None
    return min(vals)


CM_TOL = {"gain_db": ("abs", 1.0), "ugf_Hz": ("rel", 0.05), "pm_deg": ("abs", 3.0)}


def compare_cm(fig: str, a, b, kind_of: str, method: str = "sides") -> dict:
    kind, tol = CM_TOL[kind_of]
    return agreement(fig, a, f"{fig}_{method}", b, kind, tol)


# --------------------------------------------------------------------------- common-mode step

def step_prediction(f: np.ndarray, h: np.ndarray, t: np.ndarray, rise_s: float) -> np.ndarray:
    """The response to a unit step of rise time rise_s (a linear ramp) of a system whose
    frequency response h(f) was sampled on a log grid from f[0]: h is interpolated (real
    and imaginary parts, linear in log f; h(f[0]) below f[0], zero above f[-1]) onto a
    uniform grid of 2^19 points 25 kHz apart (a period of 40 us), the impulse response is
    its inverse real FFT, and the step response its running integral, averaged over the
    ramp. t: times after the step's start (0 .. some us)."""
    n, period = 2 ** 19, 40e-6
    df = 1.0 / period
    fu = np.arange(n // 2 + 1) * df
    lf = np.log10(np.maximum(fu, f[0]))
    hu = np.interp(lf, np.log10(f), h.real) + 1j * np.interp(lf, np.log10(f), h.imag)
    hu[fu > f[-1]] = 0.0
    dt = period / n
    imp = np.fft.irfft(hu, n) / dt          # h(t) samples: sum(imp) dt = h(0)
    stepr = np.cumsum(imp) * dt
    tt = (np.arange(n) + 1) * dt
    if rise_s > 0:
        k = max(1, int(round(rise_s / dt)))
        stepr = np.convolve(stepr, np.ones(k) / k)[:n]
    return np.interp(t, tt, stepr)


def settle(t: np.ndarray, y: np.ndarray, final: float, band: float):
    """The last time y is outside final +- band (t[0] when never), and whether y ends inside."""
    out = np.abs(y - final) > band
    if not out.any():
        return float(t[0]), True
    i = int(np.where(out)[0][-1])
    if i == len(t) - 1:
        return float(t[-1]), False
    # interpolate the re-entry between samples i and i+1
    d0, d1 = abs(y[i] - final) - band, abs(y[i + 1] - final) - band
    tf = t[i] + (t[i + 1] - t[i]) * d0 / (d0 - d1) if d0 != d1 else t[i + 1]
    return float(tf), True


def overshoot_pct(y: np.ndarray, initial: float, final: float) -> float:
    """How far y goes past final, in % of the change final - initial (0 when it never does)."""
    delta = final - initial
    if delta == 0:
        raise BenchError("the step's change is zero: no overshoot can be formed")
    past = np.max((y - final) * np.sign(delta))
    return float(max(0.0, past) / abs(delta) * 100.0)


STEP_TOL = {"cm_step_overshoot_pct": ("abs", 3.0), "cm_step_recovery_s": ("rel", 0.15),
            "cm_pull_dn_recovery_s": ("rel", 0.25), "cm_pull_up_recovery_s": ("rel", 0.25)}
STEP_ABS_FLOOR_S = 10e-9    # recovery times this close agree whatever their ratio


# The recovery time jumps where the response's overshoot equals the band (STEP_BAND_FRAC,
# 5 % of the change): an overshoot just under the band recovers at the first crossing, one
# just over it only after the overshoot. ota_cmfb_bulk at ss 125 C 1.98 V overshot 4.997 %
# in the transient and 5.004 % in the AC prediction, and the two recovery times were 46 and
# 69 ns. Where both overshoots lie within STEP_EDGE_PP of the band the recovery time is not
# a figure the two methods can be held to; the overshoots (checked on their own) decide.
STEP_EDGE_PP = 0.5


def band_edge_case(overshoot_pct, overshoot_pct_ac) -> bool:
    """Both overshoots within STEP_EDGE_PP percentage points of the recovery band."""
    edge = STEP_BAND_FRAC * 100
    return (overshoot_pct is not None and overshoot_pct_ac is not None
            and abs(overshoot_pct - edge) <= STEP_EDGE_PP and abs(overshoot_pct_ac - edge) <= STEP_EDGE_PP)


def compare_step(fig: str, ind_name: str, a, b, band_edge: bool = False) -> dict:
    kind, tol = STEP_TOL[fig]
    rec = {"figure": fig, "value": a, "independent": ind_name, "independent_value": b,
           "tolerance": tol, "tolerance_kind": kind}
    if a is None or b is None:
        rec.update(ok=False, note="not recovered" + (" (both)" if a is None and b is None else
                                                    " by one method only"))
        return rec
    if kind == "abs":
        diff = abs(a - b)
        ok = diff <= tol
    else:
        diff = abs(a - b) / max(abs(a), abs(b), 1e-30)
        ok = diff <= tol or abs(a - b) <= STEP_ABS_FLOOR_S
    if not ok and band_edge:
        ok = True
        rec["note"] = (f"both overshoots within {STEP_EDGE_PP} points of the {STEP_BAND_FRAC:.0%} band: "
                       "the recovery time is not comparable there; the overshoots agree")
    rec.update(diff=diff, ok=bool(ok))
    return rec


def analyse_cmstep(vals: dict, run_dir: Path) -> dict:
    """The common-mode step bench's figures at Vod = 0 (benches/ota_cmstep.spice):
    - a small step of VCM: X1's output CM overshoot (% of its final change) and recovery
      time to within STEP_BAND_FRAC of that change, the final value taken from the AC
      VCM-to-output-CM gain at the lowest frequency; independent: the same two figures of
      the response predicted from that AC response (step_prediction);
    - the pulls toward VSS and toward VDD: X1's recovery time after release to within
      PULL_BAND_V of the output CM before the pull (numpy on the data); independent: X2's
      (the closed-loop instance, pulled alike), measured by ngspice (meas). A response that
      does not recover within its window fails its check."""
    c = CMSTEP
    ngspice.require(vals, ["cmstep_done", "cmstep_dn_ref2_V", "cmstep_up_ref2_V", "cmstep_dn_end2_V",
                           "cmstep_up_end2_V", "cmstep_dn_last2_s", "cmstep_up_last2_s"])
    tr = read_dat(run_dir / "cmstep_tran.dat")
    ac = read_dat(run_dir / "cmstep_ac.dat")
    for what, d, cols in (("transient", tr, ("time", "voc1", "voc2")), ("AC", ac, ("frequency", "hr", "hi"))):
        miss = [k for k in cols if k not in d]
        if miss:
            raise BenchError(f"common-mode step {what} data lacks {miss}")
    t, v1 = tr["time"], tr["voc1"]
    if not t[-1] >= c["UP_END"] * (1 - 1e-9):
        # ngspice can end a transient early without an error line (seen at a 1 ns step cap
        # on an extracted netlist): its meas lines then print no value
        raise BenchError(f"the common-mode step's transient ended at {t[-1]:.4g} s, before "
                         f"{c['UP_END']:.4g} s")
    h = ac["hr"] + 1j * ac["hi"]
    fig, ind, unreached = {}, {}, {}
    # small step
    initial = float(np.interp(c["STEP_T"] - 2e-9, t, v1))
    gain_dc = float(h[0].real)
    if not 0.1 < gain_dc < 10.0:
        raise BenchError(f"VCM to output common-mode gain at {ac['frequency'][0]:g} Hz is {gain_dc:.3g}: "
                         "the loop does not hold the output common mode to VCM")
    band = STEP_BAND_FRAC * abs(gain_dc * c["STEP_V"])
    w = (t >= c["STEP_T"]) & (t <= c["STEP_END"])
    ts, ys = t[w] - c["STEP_T"], v1[w]
    # each response's own final value: the mean of the window's last tenth (the transient's
    # differs from the AC gain's by the loop's curvature over the step, some 1 % at 5 mV)
    tail = ts >= 0.9 * ts[-1]
    final = float(np.mean(ys[tail]))
    fig["cm_step_overshoot_pct"] = overshoot_pct(ys, initial, final)
    rec, ok = settle(ts, ys, final, band)
    ok = ok and bool(np.all(np.abs(ys[tail] - final) <= band))
    fig["cm_step_recovery_s"] = rec if ok else None
    if not ok:
        unreached["cm_step_recovery_s"] = (f"the output CM does not stay within {band * 1e3:.3g} mV of "
                                           f"its final value over the last tenth of the "
                                           f"{c['STEP_END'] - c['STEP_T']:.3g} s after the step")
    yp = initial + c["STEP_V"] * step_prediction(ac["frequency"], h, ts, c["STEP_TR"])
    finalp = float(np.mean(yp[tail]))
    ind["cm_step_overshoot_pct_ac"] = overshoot_pct(yp, initial, finalp)
    rp, okp = settle(ts, yp, finalp, band)
    okp = okp and bool(np.all(np.abs(yp[tail] - finalp) <= band))
    ind["cm_step_recovery_s_ac"] = rp if okp else None
    fig["cm_step_band_V"] = band
    fig["cm_step_gain_dc"] = gain_dc
    fig["cm_step_change_V"] = final - initial
    ind["cm_step_change_V_ac"] = finalp - initial
    checks = [compare_step("cm_step_overshoot_pct", "cm_step_overshoot_pct_ac",
                           fig["cm_step_overshoot_pct"], ind["cm_step_overshoot_pct_ac"]),
              compare_step("cm_step_recovery_s", "cm_step_recovery_s_ac",
                           fig["cm_step_recovery_s"], ind["cm_step_recovery_s_ac"],
                           band_edge=band_edge_case(fig["cm_step_overshoot_pct"],
                                                    ind["cm_step_overshoot_pct_ac"]))]
    # pulls
    for side, t0, rel, end in (("dn", c["DN_T"], c["DN_REL"], c["DN_END"]),
                               ("up", c["UP_T"], c["UP_REL"], c["UP_END"])):
        ref = float(np.interp(t0 - 10e-9, t, v1))
        w = (t >= rel) & (t <= end)
        ts, ys = t[w], v1[w]
        k = f"cm_pull_{side}_recovery_s"
        r1, ok1 = settle(ts, ys, ref, PULL_BAND_V)
        fig[k] = (r1 - rel) if ok1 else None
        fig[f"cm_pull_{side}_excursion_V"] = float(np.max(np.abs(ys - ref)))
        fig[f"cm_pull_{side}_extreme_V"] = float(ys[np.argmax(np.abs(ys - ref))])
        if not ok1:
            unreached[k] = (f"the output CM is not back within {PULL_BAND_V * 1e3:g} mV of {ref:.4g} V "
                            f"{end - rel:.3g} s after the pull toward {'VSS' if side == 'dn' else 'VDD'} "
                            "is released")
        fig[f"cm_pull_{side}_ref_V"] = ref
        ind[f"cm_pull_{side}_ref_V_x2"] = _f(vals, f"cmstep_{side}_ref2_V")
        last2 = _f(vals, f"cmstep_{side}_last2_s")
        ok2 = abs(_f(vals, f"cmstep_{side}_end2_V")) <= PULL_BAND_V
        ind[k + "_x2"] = (last2 - rel) if ok2 else None
        checks.append(compare_step(k, k + "_x2", fig[k], ind[k + "_x2"]))
    return {"figures": fig, "independent": ind, "unreached": unreached, "checks": checks}


# --------------------------------------------------------------------------- well current

def reached_points(vals: dict, vodpk: float, prefix: str = "") -> dict:
    """Per servo point, None when the servo reached it, else the reason."""
    out = {"zero": None}
    for side, sign in (("pos", 1.0), ("neg", -1.0)):
        v = _f(vals, f"{prefix}vod_{side}_V")
        out[side] = (None if abs(v - sign * vodpk) <= REACH_TOL_V else
                     f"servo could not reach Vod = {sign * vodpk:+g} V (Vod = {v:g} V)")
    return out


def analyse_wells(vals: dict, wells: list[dict], points=POINTS, prefix: str = "",
                  unreached: dict | None = None) -> dict:
    """The bulk (well) current of each device whose bulk is on OUTP, OUTN or VCM at each
    servo point: the current out of the bulk terminal into its net (positive when a
    source or drain junction into the well is forward biased), from the device's own junction
    vectors (the figure) and from the 0 V ammeter in its bulk lead (independent). The
    greatest magnitude over the output-net devices and points is well_nA with its device and
    point; the VCM-bulk devices are listed but not in well_nA. unreached: per point, the
    reason the servo did not reach it (its currents are listed with the reason, neither
    checked nor in well_nA: the amplifier is then at no operating point the specification
    names, and there the two methods were seen to disagree)."""
    table = []
    unreached = unreached or {}
    for i, w in enumerate(wells):
        for pt in points:
            a = _f(vals, f"{prefix}well_{pt}_{i}_dev_A")
            b = _f(vals, f"{prefix}well_{pt}_{i}_amm_A")
            row = {"device": w["name"], "net": w["net"], "point": pt, "dev_nA": a * 1e9, "amm_nA": b * 1e9}
            if unreached.get(pt):
                row["unreached"] = unreached[pt]
            table.append(row)
    out_rows = [r for r in table if r["net"] in ("OUTP", "OUTN") and "unreached" not in r]
    checks = []
    for r in table:
        if "unreached" in r:
            continue
        diff = abs(r["dev_nA"] - r["amm_nA"])
        tol = WELL_REL_TOL * max(abs(r["dev_nA"]), abs(r["amm_nA"])) + WELL_ABS_TOL_NA
        checks.append({"figure": f"well_{r['point']}_{r['device']}_nA", "value": r["dev_nA"],
                       "independent": "ammeter", "independent_value": r["amm_nA"], "diff": diff,
                       "tolerance": tol, "tolerance_kind": "abs (1 % + 1 pA)", "ok": bool(diff <= tol)})
    if not out_rows:
        return {"table": table, "worst": None, "checks": checks}
    wd = largest_well(out_rows, "dev_nA")
    wa = largest_well(out_rows, "amm_nA")
    return {"table": table, "checks": checks,
            "worst": {"device": wd["device"], "point": wd["point"], "value_nA": wd["dev_nA"],
                      "independent_nA": wa["amm_nA"], "independent_device": wa["device"],
                      "independent_point": wa["point"]}}


WELL_REL_TOL = 0.01
# 1 pA: ngspice's absolute current tolerance (abstol, default 1e-12 A); a reverse-biased
# well's current (a few tenths of a pA at 27 C, most of it the solver's gmin shunt across each
# junction) differed by 0.08 pA between the two methods in a Monte Carlo sample of
# ota_cmfb_bulk, while the nA-scale forward currents agree to 1e-5
WELL_ABS_TOL_NA = 1e-3


def largest_well(rows: list[dict], key: str) -> dict:
    """The row whose well current has the greatest magnitude."""
    if not rows:
        raise BenchError("no well current to choose the largest from")
    return max(rows, key=lambda r: abs(r[key]))


def farther(a, b, centre: float):
    """Of two values, the one farther from centre (None when either is None)."""
    if a is None or b is None:
        return None
    return a if abs(a - centre) >= abs(b - centre) else b


def greatest(*vals):
    if any(v is None for v in vals):
        return None
    return max(vals)


def _f(vals: dict, key: str) -> float:
    if key not in vals:
        raise BenchError(f"missing result {key}")
    v = vals[key]
    if not math.isfinite(v):
        raise BenchError(f"{key} is not finite ({v})")
    return v


def compare(fig: str, a, b) -> dict:
    kind, tol = CHECK_TOL[fig]
    return agreement(fig, a, INDEPENDENT[fig], b, kind, tol)


def agreement(fig: str, a, ind: str, b, kind: str, tol: float) -> dict:
    """A figure `a` against its independent figure `b` (named `ind`), within `tol` (kind abs
    or rel); both unreached agree, one unreached does not."""
    rec = {"figure": fig, "value": a, "independent": ind, "independent_value": b,
           "tolerance": tol, "tolerance_kind": kind}
    if a is None and b is None:
        rec.update(ok=True, note="unreached by both methods")
    elif a is None or b is None:
        rec.update(ok=False, note="reached by one method only")
    else:
        diff = abs(a - b) if kind == "abs" else abs(a - b) / max(abs(a), abs(b), 1e-30)
        rec.update(diff=diff, ok=bool(diff <= tol))
    return rec


def _at_freq(freq: np.ndarray, f0: float, what: str) -> int:
    idx = np.where(np.isclose(freq, f0, rtol=1e-6))[0]
    if len(idx) != 1:
        raise BenchError(f"{what}: the AC run has no single point at {f0:g} Hz")
    return int(idx[0])


def _ratio_db(r: float, sign: float) -> float | None:
    """sign * 20 log10|r| (sign -1: a rejection, +1: a gain); None when r is below REJ_FLOOR."""
    if not math.isfinite(r):
        raise BenchError(f"rejection ratio is not finite ({r})")
    if abs(r) < REJ_FLOOR:
        return None
    return sign * 20.0 * math.log10(abs(r))


def compare_ratio(fig: str, ind_name: str, ra: float, rb: float, sign: float = -1.0) -> dict:
    """Check a rejection figure (signed input-referred ratio ra) against its independent
    figure (signed ratio rb): same sign and within REJ_TOL_DB, or, for two ratios near the
    floor, apart by no more than REJ_FLOOR itself (the method's resolution: a factor of 2 or
    a swapped sign is still caught wherever the ratios exceed twice the floor, i.e. at
    rejections below 134 dB). Ratios below REJ_FLOOR on both sides agree as 'symmetric';
    below it on one side only, the other must lie within REJ_TOL_DB of the floor (then the
    sign is not judged). The resolution term: ota_cmfb_gatepair's extracted PSRR at sf -40 C
    1.62 V, 134.9 dB by AC and 138.7 dB by the servo (ratios 1.80e-7 and 1.16e-7, 6.4e-8
    apart), in the studies of 2026-12-17 and 2026-12-18 (both stopped)."""
    a, b = _ratio_db(ra, sign), _ratio_db(rb, sign)
    rec = {"figure": fig, "value": a, "independent": ind_name, "independent_value": b,
           "ratio": ra, "independent_ratio": rb, "tolerance": REJ_TOL_DB,
           "tolerance_kind": "dB and sign"}
    fl = sign * 20.0 * math.log10(REJ_FLOOR)
    if a is None and b is None:
        rec.update(ok=True, note="both below the resolution floor (symmetric)")
        return rec
    if a is None or b is None:
        diff = abs((b if a is None else a) - fl)
        rec.update(diff=diff, ok=bool(diff <= REJ_TOL_DB), note="one side below the resolution floor")
        return rec
    diff = abs(a - b)
    same_sign = (ra > 0) == (rb > 0)
    within_floor = abs(ra - rb) <= REJ_FLOOR
    rec.update(diff=diff, same_sign=same_sign,
               ok=bool((diff <= REJ_TOL_DB and same_sign) or within_floor))
    if within_floor and not (diff <= REJ_TOL_DB and same_sign):
        rec["note"] = "apart by less than the resolution floor (both within 2x of it)"
    elif not same_sign:
        rec["note"] = "signs differ"
    return rec


def analyse_rejection(vals: dict, run_dir: Path, prefix: str = "", psrr_hz: float = 1e3) -> dict:
    """CMRR, PSRR and VDD-to-output-CM figures of one condition or sample from the rejection
    block's AC data files and DC servo steps."""
    p = prefix
    ngspice.require(vals, [p + n for n in ("rej_cmp_vod_V", "rej_cmm_vod_V", "rej_cm_dvid_V",
                                           "rej_vddp_vod_V", "rej_vddm_vod_V", "rej_vdd_dvid_V",
                                           "rej_vdd_dvoc_V", "rej_ok")])
    dm = read_dat(run_dir / f"{p}rej_dm.dat")
    cm = read_dat(run_dir / f"{p}rej_cm.dat")
    dd = read_dat(run_dir / f"{p}rej_dd.dat")
    for name, d, cols in (("rej_dm", dm, ("vdr", "vdi", "vcr", "vci")), ("rej_cm", cm, ("vdr", "vdi")),
                          ("rej_dd", dd, ("vdr", "vdi", "vcr", "vci"))):
        missing = [c for c in ("frequency",) + cols if c not in d]
        if missing:
            raise BenchError(f"{p}{name}.dat lacks {missing}")
    f = dm["frequency"]
    if not (np.array_equal(f, cm["frequency"]) and np.array_equal(f, dd["frequency"])):
        raise BenchError("rejection AC runs do not share one frequency grid")
    i_lf = _at_freq(f, float(REJ["REJ_FSTART"]), "rejection")
    i_ps = _at_freq(f, psrr_hz, "rejection")
    adm = dm["vdr"] + 1j * dm["vdi"]
    acd = cm["vdr"] + 1j * cm["vdi"]
    avd = dd["vdr"] + 1j * dd["vdi"]
    avc = dd["vcr"] + 1j * dd["vci"]
    if abs(adm[i_lf]) <= 1.0 or abs(adm[i_ps]) <= 1.0:
        raise BenchError(f"differential gain in the rejection run is not above 1 ({abs(adm[i_lf]):.3g})")
    # signed input-referred ratios: what the servo's input must do per volt of the disturbance
    h_cm = -(acd[i_lf] / adm[i_lf])
    h_ps = -(avd[i_ps] / adm[i_ps])
    h_ps1 = -(avd[i_lf] / adm[i_lf])
    two_cm, two_vdd = 2 * REJ_CM_STEP_V, 2 * REJ_VDD_STEP_V
    for what, a, b, dvid, two in (("input common-mode", "rej_cmp_vod_V", "rej_cmm_vod_V", "rej_cm_dvid_V", two_cm),
                                  ("VDD", "rej_vddp_vod_V", "rej_vddm_vod_V", "rej_vdd_dvid_V", two_vdd)):
        resid = abs(_f(vals, p + a) - _f(vals, p + b)) / abs(adm[i_lf])
        if resid > 0.05 * max(abs(_f(vals, p + dvid)), REJ_FLOOR * two):
            raise BenchError(f"{p}servo residual under the {what} step ({resid:.3g} V input-referred) "
                             "is too large to resolve the rejection")
    r_cm = _f(vals, p + "rej_cm_dvid_V") / two_cm
    r_ps = _f(vals, p + "rej_vdd_dvid_V") / two_vdd
    # The servo moves Vid to hold Vod = 0 under the VDD step, and Vid reaches the output
    # common mode too (negligible in a nearly symmetric circuit, not in a grossly asymmetric
    # one): take that part out with the differential-to-CM gain at the lowest frequency.
    adc = complex(dm["vcr"][i_lf], dm["vci"][i_lf])
    r_vc = (_f(vals, p + "rej_vdd_dvoc_V") - adc.real * _f(vals, p + "rej_vdd_dvid_V")) / two_vdd
    ratios = {"cm_ratio_ac": float(h_cm.real), "cm_ratio_servo": r_cm,
              "ps_ratio_ac": float(h_ps.real), "ps_ratio_ac_1Hz": float(h_ps1.real),
              "ps_ratio_servo": r_ps, "vc_ratio_ac": float(avc[i_ps].real), "vc_ratio_servo": r_vc}
    checks = [compare_ratio("cmrr_db", "cmrr_db_servo", ratios["cm_ratio_ac"], r_cm),
              compare_ratio("psrr_db", "psrr_db_servo", ratios["ps_ratio_ac"], r_ps),
              compare_ratio("psrr_db", "psrr_db_ac_1Hz", ratios["ps_ratio_ac"], ratios["ps_ratio_ac_1Hz"]),
              compare_ratio("vdd_vocm_db", "vdd_vocm_db_servo", ratios["vc_ratio_ac"], r_vc, sign=1.0)]
    fig, unreached = {}, {}
    # the figures from the complex magnitudes (the signed ratios above use the real parts)
    fig["cmrr_db"] = _ratio_db(abs(h_cm), -1.0)
    fig["psrr_db"] = _ratio_db(abs(h_ps), -1.0)
    vc = abs(avc[i_ps])
    if vc == 0.0:
        raise BenchError("VDD to output common-mode gain is exactly zero")
    fig["vdd_vocm_db"] = 20.0 * math.log10(vc)
    for k, what in (("cmrr_db", "input common-mode"), ("psrr_db", "VDD")):
        if fig[k] is None:
            unreached[k] = REJ_SYMMETRIC.format(what=what, floor=REJ_FLOOR,
                                                db=-20 * math.log10(REJ_FLOOR))
    ind = {"cmrr_db_servo": _ratio_db(r_cm, -1.0), "psrr_db_servo": _ratio_db(r_ps, -1.0),
           "psrr_db_ac_1Hz": _ratio_db(abs(h_ps1), -1.0),
           "vdd_vocm_db_servo": None if r_vc == 0.0 else 20.0 * math.log10(abs(r_vc)),
           "gain_db_ac_1Hz": 20.0 * math.log10(abs(adm[i_lf])),
           "gain_db_ac_psrr_freq": 20.0 * math.log10(abs(adm[i_ps])),
           "psrr_freq_Hz": float(f[i_ps]), "cmrr_freq_Hz": float(f[i_lf]), **ratios}
    return {"figures": fig, "independent": ind, "unreached": unreached, "checks": checks}


def analyse_corner(vals: dict, run_dir: Path, vodpk: float, vocm_ref: float,
                   psrr_hz: float = 1e3, vdevs: list[dict] | None = None,
                   ibias_A: float | None = None) -> dict:
    """Figures, independent figures and their checks from one condition's run."""
    ngspice.require(vals, ["vid0_V", "vod0_V", "voc0_V", "idd0_A", "vid_pos_V", "vod_pos_V",
                           "vocm_pos_V", "idd_pos_A", "vid_neg_V", "vod_neg_V", "vocm_neg_V",
                           "idd_neg_A", "gain_db", "ugf_Hz", "pm_deg", "bench_done"])
    if vdevs is None or ibias_A is None:
        raise BenchError("analyse_corner needs the VDD-net devices and IBIAS for the independent current")
    fig, ind, unreached = {}, {}, {}
    if abs(_f(vals, "vod0_V")) > REACH_TOL_V:
        raise BenchError(f"servo did not reach Vod = 0 (Vod = {vals['vod0_V']:g} V)")
    fig["gain_db"] = _f(vals, "gain_db")
    fig["ugf_Hz"] = _f(vals, "ugf_Hz")
    fig["pm_deg"] = _f(vals, "pm_deg")
    fig["idd0_uA"] = _f(vals, "idd0_A") * 1e6
    ind["idd0_uA_dev"] = idd_from_devices(vals, vdevs, "zero", ibias_A) * 1e6
    for side, sign in (("pos", 1.0), ("neg", -1.0)):
        reached = abs(_f(vals, f"vod_{side}_V") - sign * vodpk) <= REACH_TOL_V
        if reached:
            fig[f"vocm_{side}_V"] = _f(vals, f"vocm_{side}_V")
            fig[f"idd_{side}_uA"] = _f(vals, f"idd_{side}_A") * 1e6
            ind[f"idd_{side}_uA_dev"] = idd_from_devices(vals, vdevs, side, ibias_A) * 1e6
        else:
            why = (f"servo could not reach Vod = {sign * vodpk:+g} V "
                   f"(Vod = {vals[f'vod_{side}_V']:g} V)")
            for k in (f"vocm_{side}_V", f"idd_{side}_uA"):
                fig[k] = None
                unreached[k] = why
            ind[f"idd_{side}_uA_dev"] = None
        sw = read_dat(run_dir / f"sweep_{side}.dat")
        v = interp_at(sw["vod"], sw["voc"], sign * vodpk)
        ind[f"vocm_{side}_V_sweep"] = v
    fig["vocm_V"] = farther(fig["vocm_pos_V"], fig["vocm_neg_V"], vocm_ref)
    if fig["vocm_V"] is None:
        unreached["vocm_V"] = "; ".join(sorted(set(unreached.values())))
    ind["vocm_V_sweep"] = farther(ind["vocm_pos_V_sweep"], ind["vocm_neg_V_sweep"], vocm_ref)
    fig["idd_uA"] = greatest(fig["idd0_uA"], fig["idd_pos_uA"], fig["idd_neg_uA"])
    if fig["idd_uA"] is None:
        unreached["idd_uA"] = "; ".join(sorted(set(unreached.values())))
    ind["idd_uA_dev"] = greatest(ind["idd0_uA_dev"], ind["idd_pos_uA_dev"], ind["idd_neg_uA_dev"])
    fine = read_dat(run_dir / "sweep_fine.dat")
    ind["gain_db_dc"] = 20.0 * math.log10(abs(slope_at_zero(fine["vid"], fine["vod"])))
    loop = read_dat(run_dir / "loop.dat")
    ind["ugf_Hz_loop"], ind["pm_deg_loop"] = loop_crossing(loop["frequency"], loop["t_re"], loop["t_im"])
    checks = [compare(k, fig[k], ind[INDEPENDENT[k]]) for k in CHECK_TOL]
    rej = analyse_rejection(vals, run_dir, "", psrr_hz)
    fig.update(rej["figures"])
    ind.update(rej["independent"])
    unreached.update(rej["unreached"])
    checks += rej["checks"]
    return {"figures": fig, "independent": ind, "unreached": unreached, "checks": checks,
            "operating": {"vid0_V": vals["vid0_V"], "voc0_V": vals["voc0_V"],
                          "vid_pos_V": vals["vid_pos_V"], "vid_neg_V": vals["vid_neg_V"]}}


def analyse_mc(vals: dict, run_dir: Path, first: int, last: int, vodpk: float,
               vocm_ref: float, psrr_hz: float = 1e3, wells: list[dict] | None = None) -> list[dict]:
    ngspice.require(vals, ["mc_runs", "bench_done"])
    if int(vals["mc_runs"]) != last:
        raise BenchError(f"Monte Carlo loop ended at sample {vals['mc_runs']:g}, asked for {last}")
    extra = [k for k in vals if k.startswith("mc") and k.endswith("_done")
             and not first <= int(k[2:-5]) < last]
    if extra:
        raise BenchError(f"Monte Carlo analysed samples outside {first}..{last - 1}: {extra}")
    samples = []
    for k in range(first, last):
        p = f"mc{k}_"
        ngspice.require(vals, [p + n for n in ("vid0_V", "vod0_V", "voc0_V", "vid_pos_V", "vod_pos_V", "vocm_pos_V",
                                               "vid_neg_V", "vod_neg_V", "vocm_neg_V", "done")])
        if abs(_f(vals, p + "vod0_V")) > REACH_TOL_V:
            raise BenchError(f"sample {k}: servo did not reach Vod = 0")
        fig, ind, unreached = {}, {}, {}
        for side, sign in (("pos", 1.0), ("neg", -1.0)):
            if abs(_f(vals, p + f"vod_{side}_V") - sign * vodpk) <= REACH_TOL_V:
                fig[f"vocm_{side}_V"] = _f(vals, p + f"vocm_{side}_V")
            else:
                fig[f"vocm_{side}_V"] = None
                unreached[f"vocm_{side}_V"] = f"servo could not reach Vod = {sign * vodpk:+g} V"
            sw = read_dat(run_dir / f"mc{k}_sweep_{side}.dat")
            ind[f"vocm_{side}_V_sweep"] = interp_at(sw["vod"], sw["voc"], sign * vodpk)
        fig["vocm_V"] = farther(fig["vocm_pos_V"], fig["vocm_neg_V"], vocm_ref)
        if fig["vocm_V"] is None:
            unreached["vocm_V"] = "; ".join(sorted(set(unreached.values())))
        ind["vocm_V_sweep"] = farther(ind["vocm_pos_V_sweep"], ind["vocm_neg_V_sweep"], vocm_ref)
        checks = [compare(f, fig[f], ind[INDEPENDENT[f]]) for f in MC_FIGURES]
        rej = analyse_rejection(vals, run_dir, p, psrr_hz)
        fig.update(rej["figures"])
        ind.update(rej["independent"])
        unreached.update(rej["unreached"])
        checks += rej["checks"]
        wl = analyse_wells(vals, wells or [], prefix=p, unreached=reached_points(vals, vodpk, p))
        checks += wl["checks"]
        if wl["worst"] is None:
            fig["well_nA"] = None
            unreached["well_nA"] = "absent: no device of this cell has its bulk on an output net (OUTP, OUTN)"
        else:
            fig["well_nA"] = wl["worst"]["value_nA"]
            ind["well_nA_ammeter"] = wl["worst"]["independent_nA"]
        samples.append({"index": k, "figures": fig, "independent": ind, "unreached": unreached,
                        "checks": checks, "vid0_V": vals[p + "vid0_V"], "wells": wl,
                        "operating": {"vid0_V": vals[p + "vid0_V"], "voc0_V": vals[p + "voc0_V"]}})
    return samples


# --------------------------------------------------------------------------- runs

def run_id_for(set_name: str, view: str, cond: str, stamp: str) -> str:
    return f"{set_name}/{view}/{cond}/{stamp}"


def start_dir(cell: str) -> Path:
    """Where the extracted view's benches find the schematic's solutions
    (op_zero.txt, op_pos.txt, op_neg.txt per condition)."""
    return paths.cell_build(cell) / "bench" / "sch"


def start_nodesets(deck_subs: dict, cell: str, dut: Path, op_file: Path) -> str:
    """The `.nodeset` block of an extracted-view deck: every node of the DUT from the
    schematic's solution at the same condition and operating point (op_file)."""
    ports, devs = dut_devices(dut, cell)
    nodes = {n for d in devs for n in d["nodes"]} | _parasitic_nodes(dut, cell)
    # X1 is the bench copy: its nodes less the probe's and the well ammeters' own (set by the
    # 0 V sources and injections from their neighbours; a well node is named by device)
    _, cdevs = dut_devices(dut, cell + PROBE_SUFFIX)
    cnodes = {n for d in cdevs for n in d["nodes"]} | _parasitic_nodes(dut, cell + PROBE_SUFFIX)
    x1 = {n for n in cnodes if not n.lower().startswith(("cmx_", "cmy_", "wb_"))}
    deck = fill((BENCHES / "ota_circuit.spice").read_text(), {**deck_subs, "NODESETS": ""})
    return nodeset_lines(deck, ports, nodes, read_op_dump(op_file), {"x1": x1},
                         unnamed_ok=joint_estimates(dut, cell))


def joint_estimates(dut: Path, cell: str) -> dict:
    """For each resistor joint (resistor_joints): a function of (instance, outer port map,
    schematic solution) giving its starting value, interpolated along the resistance between
    the nearest nodes that have a schematic voltage: the weighted mean of their voltages, each
    weighted by the inverse of its resistance from the joint (through kit resistor segments,
    the kit model's value at tt, and parasitic R). On one chain of segments
    between two named nodes this is the linear interpolation of the divider's voltage along
    the chain, which the schematic (one device per resistor) would give at that tap."""
    import heapq
    from . import spice as _sp
    from .pexreduce import ReduceError, value as _value
    from .size import res_value
    joints = resistor_joints(dut, cell)
    adj: dict[str, dict[str, float]] = {}
    for line in _sp.subckt_file(dut, cell)["lines"]:
        tok = line.split()
        if not tok:
            continue
        k = tok[0][:1].lower()
        if k == "r" and len(tok) >= 4:
            a, b = tok[1].lower(), tok[2].lower()
            try:
                ohm = abs(_value(tok[3]))
            except ReduceError as exc:
                raise BenchError(f"{dut}: resistor line {line!r}: {exc}") from exc
        elif k == "x" and "res_high_po" in line.lower() and len(tok) >= 3:
            a, b = tok[1].lower(), tok[2].lower()
            par = dict(t.lower().split("=", 1) for t in tok if "=" in t)
            try:
                ohm = res_value(_value(par["w"]), _value(par["l"]))
            except (KeyError, ReduceError) as exc:
                raise BenchError(f"{dut}: kit resistor line {line!r} has no readable w and l") from exc
        else:
            continue
        ohm = max(ohm, 1e-6)
        for x, y in ((a, b), (b, a)):
            adj.setdefault(x, {})
            adj[x][y] = min(adj[x].get(y, ohm), ohm)

    def make(j):
        def est(inst, outer, op):
            dist, heap, found = {j: 0.0}, [(0.0, j)], {}
            while heap:
                d, n = heapq.heappop(heap)
                if d > dist.get(n, float("inf")):
                    continue
                if n not in joints:
                    b = _base(n)
                    key = outer[b] if b in outer else f"{inst}.{b}"
                    if key in op:
                        found[n] = (d, op[key])
                        continue                     # a named node: the walk stops there
                for m, r in adj.get(n, {}).items():
                    if d + r < dist.get(m, float("inf")):
                        dist[m] = d + r
                        heapq.heappush(heap, (d + r, m))
            if not found:
                return None
            w = [(1.0 / max(d, 1e-9), v) for d, v in found.values()]
            return sum(a * v for a, v in w) / sum(a for a, _ in w)
        return est
    return {j: make(j) for j in joints}


_MAGIC_UNNAMED = re.compile(r"^a_\d+_\d+(#\d*)?(\.\w+)?$", re.I)


def resistor_joints(dut: Path, cell: str) -> set[str]:
    """Nodes of `.subckt cell` that only kit poly resistors' end terminals touch among the
    devices (the joints of a resistor drawn as series segments; parasitic R and C aside),
    and, in the full extraction, the parasitic-only nodes of such joints: nodes Magic left
    unnamed (a_<x>_<y>) that no MOS device touches."""
    from . import spice
    try:
        devs = spice.devices(spice.subckt_file(dut, cell)["lines"])
    except spice.SpiceError as exc:
        raise BenchError(f"{dut}: {exc}") from exc
    res_ends, other = set(), set()
    for d in devs:
        nodes = [n.lower() for n in d["nodes"]]
        if "res_high_po" in str(d.get("model", "")).lower():
            res_ends |= set(nodes[:2])
            other |= set(nodes[2:])
        else:
            other |= set(nodes)
    joints = res_ends - other
    from . import spice as _sp
    lines = _sp.subckt_file(dut, cell)["lines"]
    unnamed = set()
    for line in lines:
        tok = line.split()
        if tok and tok[0][:1].lower() in "rc" and len(tok) >= 3:
            unnamed |= {n.lower() for n in tok[1:3] if _MAGIC_UNNAMED.match(n)}
    return joints | (unnamed - other)


def _merge_runs(parts: list[tuple[dict, dict, str]]) -> tuple[dict, dict, dict]:
    """Values, usage and convergence of the processes of one condition or chunk, merged; a
    result printed by two processes is an error."""
    vals, cpu, rss = {}, 0.0, 0.0
    conv = {k: 0 for k in CONVERGENCE_NOTES}
    conv["iterations"] = 0
    for v, usage, out in parts:
        dup = {k for k in set(v) & set(vals) if not k.endswith("_done") and k != "mc_runs"}
        if dup:
            raise BenchError(f"results printed by two processes: {sorted(dup)[:5]}")
        vals.update(v)
        cpu += usage["cpu_s"]
        rss = max(rss, usage["maxrss_MB"])
        c = convergence(out)
        for k in CONVERGENCE_NOTES:
            conv[k] += c[k]
        conv["iterations"] = None if (c["iterations"] is None or conv["iterations"] is None) \
            else conv["iterations"] + c["iterations"]
    conv["fallback"] = any(conv[k] for k in CONVERGENCE_NOTES)
    conv["processes"] = len(parts)
    return vals, {"cpu_s": round(cpu, 3), "maxrss_MB": rss}, conv


def run_condition(cell: str, view: str, cond: dict, netlist: Path, op: dict, spec: dict,
                  out_root: Path, run_id: str, lib_path=None, start_from: Path | None = None,
                  timeout_s: float = TIMEOUT_S, parallel_points: bool = False) -> dict:
    """One PVT condition. The schematic view solves the servo's three operating points in
    one ngspice process and writes each point's solution (op_<point>.txt). The extracted
    view runs one process per point, each starting from the schematic's solution at the same
    condition and point, found in start_from/<condition>/ (default start_dir(cell)), one
    after the other, or side by side with parallel_points (the full extraction's check, a
    single condition; each process writes its own files)."""
    run_dir = out_root / cond["name"]
    rec = {"name": cond["name"], "corner": cond["corner"], "section": cond["section"],
           "temp_C": cond["temp_C"], "vdd_V": cond["vdd_V"], "run_id": run_id,
           "run_dir": paths.rel(run_dir)}
    try:
        for old in list(run_dir.glob("*.dat")) + list(run_dir.glob("op_*.txt")):
            old.unlink()
        dut = prepare_dut(netlist, cell, run_dir)
        subs = circuit_subs(cell, cond, dut, op, spec, lib_path)
        ports, devs = dut_devices(dut, cell)
        vdevs = vdd_devices(ports, devs)
        blocks = device_current_blocks(vdevs)
        _, probe = bench_copy(dut, cell)
        wblocks = well_blocks(probe["wells"])
        blocks = {pt: blocks[pt] + "\n" + wblocks[pt] for pt in POINTS}
        rec["cm_probe"] = {"sense": probe["sense"], "anchor": probe["anchor"],
                           "wells": [{k: w[k] for k in ("name", "model", "net", "node", "sense")}
                                     for w in probe["wells"]]}
        parts = []
        if view == "sch":
            usage = {}
            out = ngspice.run(corner_deck(subs, POINTS, blocks, opdump=True), run_dir, "bench",
                              timeout=TIMEOUT_S, usage=usage)
            parts.append((ngspice.read_values(out), usage, out))
            for pt in POINTS:
                check_physical(read_op_dump(run_dir / f"op_{pt}.txt"), float(cond["vdd_V"]),
                               f"{cond['name']} {pt}")
        else:
            src = Path(start_from or start_dir(cell)) / cond["name"]
            rec["started_from"] = paths.rel(src)
            # the side windows' width takes the schematic's servo input at Vod = 0 (any
            # width brackets the servo's point, which is the window's centre)
            vs0 = f"{read_op_dump(src / 'op_zero.txt')['vs']:.12g}"

            def one(pt):
                s = dict(subs, NODESETS=start_nodesets(subs, cell, dut, src / f"op_{pt}.txt"))
                usage = {}
                out = ngspice.run(corner_deck(s, (pt,), blocks, vs0=vs0,
                                              with_step=view in STEP_VIEWS), run_dir,
                                  f"bench_{pt}", timeout=timeout_s, usage=usage)
                return ngspice.read_values(out), usage, out

            if parallel_points:
                with cf.ThreadPoolExecutor(len(POINTS)) as ex:
                    parts = list(ex.map(one, POINTS))
            else:
                parts = [one(pt) for pt in POINTS]
        vals, usage, rec["convergence"] = _merge_runs(parts)
        rec["cpu_s"], rec["maxrss_MB"] = usage["cpu_s"], usage["maxrss_MB"]
        vodpk = _row(spec, "output_cm")["vod_V"]
        # the common-mode loop, its step and the wells first: their figures are kept in the
        # record when a later analysis fails
        ngspice.require(vals, [f"cmloop_{pt}_done" for pt in POINTS])
        cm = analyse_cmloop(run_dir)
        rec["cm_loop"] = cm
        if view in STEP_VIEWS:
            st = analyse_cmstep(vals, run_dir)
        else:
            st = {"figures": {}, "independent": {}, "checks": [],
                  "unreached": {k: STEP_NOT_RUN for k in STEP_FIGURES}}
        rec["cm_step"] = st
        wl = analyse_wells(vals, probe["wells"], unreached=reached_points(vals, vodpk))
        rec["wells"] = wl
        rec.update(analyse_corner(vals, run_dir, vodpk, op["vocm_V"], psrr_freq_hz(spec),
                                  vdevs, op["ibias_uA"] * 1e-6))
        for part in (cm, st):
            rec["figures"].update(part["figures"])
            rec["independent"].update(part["independent"])
            rec["unreached"].update(part["unreached"])
            rec["checks"] += part["checks"]
        rec["checks"] += wl["checks"]
        if wl["worst"] is None:
            rec["figures"]["well_nA"] = None
            rec["unreached"]["well_nA"] = ("absent: no device of this cell has its bulk on an output "
                                           "net (OUTP, OUTN)")
        else:
            rec["figures"]["well_nA"] = wl["worst"]["value_nA"]
            rec["independent"]["well_nA_ammeter"] = wl["worst"]["independent_nA"]
        rec["ok"] = all(c["ok"] for c in rec["checks"])
        if not rec["ok"]:
            bad = [c["figure"] for c in rec["checks"] if not c["ok"]]
            rec["error"] = "figure and independent figure disagree: " + ", ".join(bad)
    except (ngspice.NgspiceError, BenchError, OSError, ValueError, KeyError) as exc:
        rec.update(ok=False, error=f"{type(exc).__name__}: {exc}")
    return rec


def mc_start_condition(mc: dict) -> str:
    """The PVT condition whose schematic solutions start the extracted view's Monte Carlo:
    the Monte Carlo's own corner (its mismatch section without _mm), temperature and supply."""
    corner = mc["section"][:-3] if mc["section"].endswith("_mm") else mc["section"]
    return cond_name(corner, mc["temp_C"], mc["vdd_V"])


def run_mc_chunk(cell: str, mc: dict, first: int, last: int, netlist: Path, op: dict,
                 spec: dict, out_root: Path, lib_path=None, view: str = "sch",
                 start_from: Path | None = None) -> dict:
    """Samples first..last-1 of the Monte Carlo in one run folder: one ngspice process on
    the schematic; on the extracted netlist one per operating point, each starting from the
    schematic's solution at that point (nominal devices: the Monte Carlo's own condition)."""
    run_dir = out_root / f"{mc['name']}_{first:02d}_{last - 1:02d}"
    cond = {"name": mc["name"], "corner": mc["section"], "section": mc["section"],
            "temp_C": mc["temp_C"], "vdd_V": mc["vdd_V"]}
    rec = {"ok": False, "run_dir": paths.rel(run_dir)}
    try:
        for old in run_dir.glob("*.dat"):
            old.unlink()
        dut = prepare_dut(netlist, cell, run_dir)
        subs = circuit_subs(cell, cond, dut, op, spec, lib_path)
        _, probe = bench_copy(dut, cell)
        wells = probe["wells"]
        wblocks = well_blocks(wells, "mc{$kk}_")
        timeout = TIMEOUT_S * (last - first + 1)
        parts = []
        if view == "sch":
            usage = {}
            out = ngspice.run(mc_deck(subs, mc["seed"], first, last, dev_blocks=wblocks), run_dir, "mc",
                              timeout=timeout, usage=usage)
            parts.append((ngspice.read_values(out), usage, out))
        else:
            src = Path(start_from or start_dir(cell)) / mc_start_condition(mc)
            rec["started_from"] = paths.rel(src)
            vs0 = None
            for pt in POINTS:
                s = dict(subs, NODESETS=start_nodesets(subs, cell, dut, src / f"op_{pt}.txt"))
                usage = {}
                out = ngspice.run(mc_deck(s, mc["seed"], first, last, (pt,), vs0, wblocks), run_dir,
                                  f"mc_{pt}", timeout=timeout, usage=usage)
                v = ngspice.read_values(out)
                if pt == "zero":
                    vs0 = {k: _f(v, f"mc{k}_vid0_V") for k in range(first, last)}
                parts.append((v, usage, out))
        vals, usage, rec["convergence"] = _merge_runs(parts)
        rec.update(cpu_s=usage["cpu_s"], maxrss_MB=usage["maxrss_MB"])
        vodpk = _row(spec, "output_cm")["vod_V"]
        rec.update(ok=True, samples=analyse_mc(vals, run_dir, first, last, vodpk, op["vocm_V"],
                                               psrr_freq_hz(spec), wells))
    except (ngspice.NgspiceError, BenchError, OSError, ValueError, KeyError) as exc:
        rec["error"] = f"samples {first}..{last - 1}: {type(exc).__name__}: {exc}"
    return rec


def merge_mc(mc: dict, chunks: list[dict], run_id: str, vocm_ref: float) -> dict:
    rec = {"name": mc["name"], "section": mc["section"], "temp_C": mc["temp_C"],
           "vdd_V": mc["vdd_V"], "runs": int(mc["runs"]), "seed": int(mc["seed"]),
           "run_id": run_id, "run_dirs": [c["run_dir"] for c in chunks],
           "cpu_s": round(sum(c.get("cpu_s") or 0.0 for c in chunks), 3),
           "convergence": [dict(c.get("convergence") or {}, run_dir=c["run_dir"]) for c in chunks],
           "figures_covered": list(MC_FIGURES) + list(REJ_FIGURES)}
    errors = [c["error"] for c in chunks if not c["ok"]]
    if errors:
        rec.update(ok=False, error="; ".join(errors))
        return rec
    samples = [s for c in chunks for s in c["samples"]]
    if [s["index"] for s in samples] != list(range(int(mc["runs"]))):
        rec.update(ok=False, error="Monte Carlo samples missing or out of order")
        return rec
    vid0 = [s["vid0_V"] for s in samples]
    if len(samples) > 1 and len(set(vid0)) < len(samples):
        rec.update(ok=False, error="Monte Carlo samples repeat (identical input offsets): seeding is wrong")
        return rec
    for s in samples:
        s["name"] = f"{mc['name']}{s['index']:02d}"
    rec["samples"] = samples
    unreached = [s for s in samples if s["figures"]["vocm_V"] is None]
    if unreached:
        rec["worst"] = {"sample": unreached[0]["name"], "vocm_V": None}
    else:
        w = max(samples, key=lambda s: abs(s["figures"]["vocm_V"] - vocm_ref))
        rec["worst"] = {"sample": w["name"], "vocm_V": w["figures"]["vocm_V"]}
    rec["ok"] = all(c["ok"] for s in samples for c in s["checks"])
    if not rec["ok"]:
        rec["error"] = "figure and independent figure disagree in " + ", ".join(
            s["name"] for s in samples if not all(c["ok"] for c in s["checks"]))
    return rec


def sha256(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_bench(cell: str, view: str, set_name: str, netlist: Path, jobs: int = 1,
              out_root: Path | None = None, lib_path=None, with_mc: bool = True,
              start_from: Path | None = None, progress=print) -> dict:
    if view not in VIEWS:
        raise BenchError(f"unknown view {view!r} (sch or pex)")
    netlist = Path(netlist).resolve()
    if not netlist.exists():
        raise BenchError(f"DUT netlist {netlist} not found")
    spec = load_spec()
    op = load_operating(cell)
    conds, mc = conditions_for(set_name, spec)
    with_mc = with_mc and mc is not None
    out_root = Path(out_root) if out_root else paths.cell_build(cell) / "bench" / view
    out_root.mkdir(parents=True, exist_ok=True)
    stamp = paths.run_stamp()
    chunks = mc_chunks(mc["runs"], jobs) if with_mc else []
    total = len(conds) + len(chunks)
    done = 0

    def _tick(what: str, r: dict) -> None:
        nonlocal done
        done += 1
        if progress:
            conv = r.get("convergence")
            fb = ""
            if isinstance(conv, dict) and conv.get("fallback"):
                fb = " (fallback: " + ", ".join(f"{k} x{conv[k]}" for k in CONVERGENCE_NOTES if conv.get(k)) + ")"
            progress(f"bench {cell} {view} [{done}/{total}] {what}: "
                     + ("ok" if r.get("ok") else "FAILED") + f", {r.get('cpu_s', '?')} s CPU{fb}", flush=True)

    with cf.ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        futs = {pool.submit(run_condition, cell, view, c, netlist, op, spec, out_root,
                            run_id_for(set_name, view, c["name"], stamp), lib_path, start_from): c["name"]
                for c in conds}
        fut_mc = {pool.submit(run_mc_chunk, cell, mc, a, b, netlist, op, spec, out_root, lib_path,
                              view, start_from): f"{mc['name']} samples {a}..{b - 1}" for a, b in chunks}
        for f in cf.as_completed(list(futs) + list(fut_mc)):
            _tick(futs.get(f) or fut_mc.get(f), f.result())
        cond_recs = [f.result() for f in futs]
        mc_rec = (merge_mc(mc, [f.result() for f in fut_mc],
                           run_id_for(set_name, view, mc["name"], stamp), op["vocm_V"])
                  if with_mc else None)
    ok = all(r["ok"] for r in cond_recs) and (mc_rec is None or mc_rec["ok"])
    return {
        "cell": cell, "view": view, "set": set_name, "stamp": stamp,
        "netlist": {"path": paths.rel(netlist), "sha256": sha256(netlist)},
        "operating": op, "check_tolerances": {k: list(v) for k, v in CHECK_TOL.items()},
        "conditions": cond_recs, "monte_carlo": mc_rec, "ok": ok,
    }


def results_path(cell: str, view: str) -> Path:
    return paths.cell_build(cell) / "bench" / view / "results.json"


def _fmt(v, unit=""):
    return "unreached" if v is None else f"{v:.6g}{unit}"


def _fmt_rej(v):
    return "null" if v is None else f"{v:.6g}"


def summary(res: dict) -> str:
    lines = [f"bench {res['cell']} view {res['view']} set {res['set']} ({res['stamp']})",
             f"  DUT netlist {res['netlist']['path']} sha256 {res['netlist']['sha256'][:16]}"]
    for c in res["conditions"]:
        lines.append(f"  {c['name']}: " + ("ok" if c["ok"] else "FAILED: " + c.get("error", "")))
        for chk in c.get("checks", []):
            if chk["figure"] in REJ_FIGURES:
                lines.append(f"    {chk['figure']:12s} {_fmt_rej(chk['value']):>12s}   "
                             f"{chk['independent']:18s} {_fmt_rej(chk['independent_value']):>12s}   "
                             + ("agree" if chk["ok"] else "DISAGREE")
                             + (f" ({chk['note']})" if chk.get("note") else ""))
                continue
            lines.append(f"    {chk['figure']:12s} {_fmt(chk['value']):>12s}   "
                         f"{chk['independent']:18s} {_fmt(chk['independent_value']):>12s}   "
                         + ("agree" if chk["ok"] else "DISAGREE"))
    m = res.get("monte_carlo")
    if m:
        lines.append(f"  {m['name']} ({m['runs']} samples, seed {m['seed']}): "
                     + ("ok" if m["ok"] else "FAILED: " + m.get("error", "")))
        for s in m.get("samples", []):
            f, i = s["figures"], s["independent"]
            lines.append(f"    {s['name']}: vocm_pos {_fmt(f['vocm_pos_V'])} ({_fmt(i['vocm_pos_V_sweep'])}) "
                         f"vocm_neg {_fmt(f['vocm_neg_V'])} ({_fmt(i['vocm_neg_V_sweep'])}) V")
            lines.append(f"      cmrr {_fmt_rej(f.get('cmrr_db'))} ({_fmt_rej(i.get('cmrr_db_servo'))}) dB, "
                         f"psrr {_fmt_rej(f.get('psrr_db'))} ({_fmt_rej(i.get('psrr_db_servo'))}) dB, "
                         f"vdd->vocm {_fmt_rej(f.get('vdd_vocm_db'))} ({_fmt_rej(i.get('vdd_vocm_db_servo'))}) dB"
                         + ("" if all(c["ok"] for c in s["checks"]) else "  DISAGREE"))
            if f.get("well_nA") is not None:
                lines.append(f"      largest output-net well current {_fmt(f['well_nA'])} nA "
                             f"(ammeter {_fmt(i.get('well_nA_ammeter'))} nA)")
        if "worst" in m:
            lines.append(f"    worst: {m['worst']['sample']} vocm {_fmt(m['worst']['vocm_V'])} V")
    lines.append("bench " + ("passed its figure checks" if res["ok"] else "FAILED"))
    return "\n".join(lines)


def default_netlist(cell: str, view: str = "sch") -> Path:
    """The DUT netlist of a view: the xschem netlist (sch) or the reduced R+C extracted one
    (pex); for sch, while no xschem netlist exists, capshare/netlist.py's subcircuit from
    the sizing table."""
    b = paths.cell_build(cell)
    if view == "pex":
        return b / f"{cell}.pexr.spice"
    p = b / f"{cell}.spice"
    if p.exists():
        return p
    from . import netlist as _nl
    out = paths.BUILD / "bench" / f"{cell}.table.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(_nl.subckt(cell))
    return out


def cli(argv) -> int:
    ap = argparse.ArgumentParser(prog="python -m capshare bench")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--view", required=True, choices=VIEWS)
    ap.add_argument("--set", dest="set_name", required=True, choices=SETS)
    ap.add_argument("--netlist", required=True, type=Path)
    ap.add_argument("--jobs", type=int, default=1)
    a = ap.parse_args(argv)
    try:
        res = run_bench(a.cell, a.view, a.set_name, a.netlist, a.jobs)
    except BenchError as exc:
        print(f"bench: {exc}")
        return 1
    out = results_path(a.cell, a.view)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    print(summary(res))
    print(f"results: {out}")
    return 0 if res["ok"] else 1
