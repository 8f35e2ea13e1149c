"""OTA benches: one ngspice process per condition running all of that condition's analyses.

    python -m capshare bench --cell C --view sch|pex --set ci|study --netlist PATH --jobs N

Each PVT condition runs benches/ota_circuit.spice + benches/ota_corner.spice in its own run
folder build/<cell>/bench/<view>/<condition>/ and gives, at that condition:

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
  idd0_uA,        current delivered by the VDD source          *_tran (average of I(VDD) over a
  idd_pos_uA,     (it includes IBIAS) at Vod = 0, +0.8, -0.8;  short transient at each of the
  idd_neg_uA,     idd_uA is the greatest                       three input points)
  idd_uA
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

CMRR and PSRR (benches/ota_rejection.spice, run last in a condition and in each Monte Carlo
sample) are finite only through asymmetry: mismatch in the Monte Carlo samples, and the
layout's parasitics in the extracted view. A symmetric circuit (the schematic at a PVT
condition) gives a CM- or VDD-to-differential gain at the solver's round-off; below
REJ_FLOOR (input-referred, i.e. a rejection above 140 dB; the DC servo method's own noise
measured on the symmetric schematic is about 2e-8) the figure is recorded as null with the
reason, never as inf or nan; the extracted view can fall there too when its layout asymmetry
is that small. The signs of the two methods must agree too.

The mismatch Monte Carlo (the `<corner>_mm` section, `setseed` once and `mc_source` per
sample, benches/ota_mc.spice) runs the servo points and the sweeps per sample for the
output common-mode row, and the rejection block for the CMRR and PSRR rows. Its samples may be split over several processes (--jobs): each
process draws every sample up to its last in the same order and analyses only its own,
so a sample does not depend on the split.

ngspice runs in HSPICE compatibility mode here (capshare/ngspice.py's .spiceinit); in that
mode a DC sweep solves each point like a fresh operating point (gmin stepping every time),
so the sweeps use few points: a cubic fit for the slope, linear interpolation for vocm.

Each figure is held against its independent figure (CHECK_TOL); a disagreement, a failed
ngspice run, a missing or unparsed result fails the run (non-zero exit), and results.json
then says so. A servo target that the amplifier cannot reach is written as unreached
(figure null and a reason), never as a number.
"""
from __future__ import annotations

import argparse
import concurrent.futures as cf
import datetime as _dt
import hashlib
import json
import math
import os
import re
from pathlib import Path

import numpy as np
import yaml

from . import ngspice, paths

BENCHES = paths.ROOT / "benches"
VIEWS = ("sch", "pex")
SETS = ("ci", "study", "nominal")   # nominal: the typical point alone, for planted-fault gates

# Agreement of each figure with its independent figure: tight enough to catch a factor
# of 2, a swapped sign and min for max.
CHECK_TOL = {
    "gain_db": ("abs", 1.0),        # dB
    "pm_deg": ("abs", 3.0),         # deg
    "ugf_Hz": ("rel", 0.05),
    "vocm_pos_V": ("abs", 5e-3),    # V
    "vocm_neg_V": ("abs", 5e-3),
    "vocm_V": ("abs", 5e-3),
    "idd0_uA": ("rel", 0.02),
    "idd_pos_uA": ("rel", 0.02),
    "idd_neg_uA": ("rel", 0.02),
    "idd_uA": ("rel", 0.02),
}
INDEPENDENT = {
    "gain_db": "gain_db_dc",
    "pm_deg": "pm_deg_loop",
    "ugf_Hz": "ugf_Hz_loop",
    "vocm_pos_V": "vocm_pos_V_sweep",
    "vocm_neg_V": "vocm_neg_V_sweep",
    "vocm_V": "vocm_V_sweep",
    "idd0_uA": "idd0_uA_tran",
    "idd_pos_uA": "idd_pos_uA_tran",
    "idd_neg_uA": "idd_neg_uA_tran",
    "idd_uA": "idd_uA_tran",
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
REJ_CM_STEP_V = 0.02    # input common-mode step, each side (central difference)
REJ_VDD_STEP_V = 0.02   # VDD step, each side
REJ_SYMMETRIC = ("no figure: the {what}-to-differential gain is below the bench's resolution "
                 "({floor:g} input-referred, i.e. a rejection above {db:g} dB); without mismatch "
                 "the circuit is symmetric (schematic) or nearly so (extracted) here, and the "
                 "figure is not resolved")

REACH_TOL_V = 1e-3      # a servo point counts as reached when |Vod - target| <= this
SERVO_GAIN = 1e4
SERVO_LIMIT_V = 0.3     # the servo's differential input stays within +-0.3 V
AC = {"AC_PPD": "50", "AC_FSTART": "1", "AC_FSTOP": "10e9"}
SWEEP = {"FINE_VOD": "0.1", "FINE_HALFSTEPS": "3", "WIN_FRAC": "0.2", "WIN_HALFSTEPS": "1"}
TRAN = {"TRAN_STEP": "0.5e-9", "TRAN_STOP": "100e-9", "TRAN_FROM": "20e-9"}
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
    elif set_name == "nominal":
        # the typical point alone, no Monte Carlo: for the planted-fault gates only; the
        # judge's report and ledger refuse it
        conds = [dict(spec["conditions"]["nominal"])]
        mc = None
    else:
        raise BenchError(f"unknown set {set_name!r} (ci or study)")
    for cd in conds:
        cd["section"] = cd["corner"]
        cd["name"] = cond_name(cd["corner"], cd["temp_C"], cd["vdd_V"])
    if mc is not None:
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
    return dut


def circuit_subs(cell: str, cond: dict, dut: Path, op: dict, spec: dict, lib_path=None) -> dict:
    lib = ngspice.lib_line(cond["section"]) if lib_path is None else f".lib {lib_path} {cond['section']}"
    return {
        "CELL": cell, "COND": cond["name"], "LIB": lib, "TEMP": fmt_num(cond["temp_C"]),
        "DUT": dut.name, "VDD": fmt_num(cond["vdd_V"]), "VOCM": fmt_num(op["vocm_V"]),
        "IBIAS_A": fmt_num(op["ibias_uA"] * 1e-6), "VICM": fmt_num(op["vicm_V"]),
        "CLOAD": fmt_num(_row(spec, "phase_margin")["load_pF"] * 1e-12),
        "SERVO_GAIN": fmt_num(SERVO_GAIN), "SERVO_LIMIT": fmt_num(SERVO_LIMIT_V),
        "VODPK": fmt_num(_row(spec, "output_cm")["vod_V"]),
    }


def psrr_freq_hz(spec: dict) -> float:
    """The PSRR row's frequency (the specification's 1 kHz), in Hz."""
    return float(_row(spec, "psrr")["freq_kHz"]) * 1e3


def rejection_subs(subs: dict) -> dict:
    vdd = float(subs["VDD"])
    return {**REJ, "CM_STEP": fmt_num(REJ_CM_STEP_V), "VDD_HI": fmt_num(vdd + REJ_VDD_STEP_V),
            "VDD_LO": fmt_num(vdd - REJ_VDD_STEP_V)}


def _splice_rejection(text: str, prefix: str) -> str:
    block = (BENCHES / "ota_rejection.spice").read_text().replace("@@P@@", prefix)
    if "@@REJECTION@@" not in text:
        raise BenchError("control script has no @@REJECTION@@ placeholder")
    return text.replace("@@REJECTION@@", block)


def corner_deck(subs: dict) -> str:
    text = (BENCHES / "ota_circuit.spice").read_text() + (BENCHES / "ota_corner.spice").read_text()
    text = _splice_rejection(text, "")
    return fill(text, {**subs, **AC, **SWEEP, **TRAN, **rejection_subs(subs)})


def mc_deck(subs: dict, seed: int, first: int, last: int) -> str:
    text = (BENCHES / "ota_circuit.spice").read_text() + (BENCHES / "ota_mc.spice").read_text()
    text = _splice_rejection(text, "mc{$kk}_")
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
    v = vals[key]
    if not math.isfinite(v):
        raise BenchError(f"{key} is not finite ({v})")
    return v


def compare(fig: str, a, b) -> dict:
    kind, tol = CHECK_TOL[fig]
    rec = {"figure": fig, "value": a, "independent": INDEPENDENT[fig], "independent_value": b,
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
    figure (signed ratio rb): same sign and within REJ_TOL_DB. Ratios below REJ_FLOOR on
    both sides agree as 'symmetric'; below it on one side only, the other must lie within
    REJ_TOL_DB of the floor (then the sign is not judged)."""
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
    rec.update(diff=diff, same_sign=same_sign, ok=bool(diff <= REJ_TOL_DB and same_sign))
    if not same_sign:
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
                   psrr_hz: float = 1e3) -> dict:
    """Figures, independent figures and their checks from one condition's run."""
    ngspice.require(vals, ["vid0_V", "vod0_V", "voc0_V", "idd0_A", "vid_pos_V", "vod_pos_V",
                           "vocm_pos_V", "idd_pos_A", "vid_neg_V", "vod_neg_V", "vocm_neg_V",
                           "idd_neg_A", "gain_db", "ugf_Hz", "pm_deg", "idd0_tran_A",
                           "idd_pos_tran_A", "idd_neg_tran_A", "bench_done"])
    fig, ind, unreached = {}, {}, {}
    if abs(_f(vals, "vod0_V")) > REACH_TOL_V:
        raise BenchError(f"servo did not reach Vod = 0 (Vod = {vals['vod0_V']:g} V)")
    fig["gain_db"] = _f(vals, "gain_db")
    fig["ugf_Hz"] = _f(vals, "ugf_Hz")
    fig["pm_deg"] = _f(vals, "pm_deg")
    fig["idd0_uA"] = _f(vals, "idd0_A") * 1e6
    ind["idd0_uA_tran"] = _f(vals, "idd0_tran_A") * 1e6
    for side, sign in (("pos", 1.0), ("neg", -1.0)):
        reached = abs(_f(vals, f"vod_{side}_V") - sign * vodpk) <= REACH_TOL_V
        if reached:
            fig[f"vocm_{side}_V"] = _f(vals, f"vocm_{side}_V")
            fig[f"idd_{side}_uA"] = _f(vals, f"idd_{side}_A") * 1e6
            ind[f"idd_{side}_uA_tran"] = _f(vals, f"idd_{side}_tran_A") * 1e6
        else:
            why = (f"servo could not reach Vod = {sign * vodpk:+g} V "
                   f"(Vod = {vals[f'vod_{side}_V']:g} V)")
            for k in (f"vocm_{side}_V", f"idd_{side}_uA"):
                fig[k] = None
                unreached[k] = why
            ind[f"idd_{side}_uA_tran"] = None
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
    ind["idd_uA_tran"] = greatest(ind["idd0_uA_tran"], ind["idd_pos_uA_tran"], ind["idd_neg_uA_tran"])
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
               vocm_ref: float, psrr_hz: float = 1e3) -> list[dict]:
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
        samples.append({"index": k, "figures": fig, "independent": ind, "unreached": unreached,
                        "checks": checks, "vid0_V": vals[p + "vid0_V"],
                        "operating": {"vid0_V": vals[p + "vid0_V"], "voc0_V": vals[p + "voc0_V"]}})
    return samples


# --------------------------------------------------------------------------- runs

def run_id_for(set_name: str, view: str, cond: str, stamp: str) -> str:
    return f"{set_name}/{view}/{cond}/{stamp}"


def invocation_stamp() -> str:
    env = os.environ.get("CAPSHARE_RUN")
    if env:
        return env
    return _dt.datetime.now(_dt.timezone.utc).strftime("%Y%m%dT%H%M%SZ")


def run_condition(cell: str, view: str, cond: dict, netlist: Path, op: dict, spec: dict,
                  out_root: Path, run_id: str, lib_path=None) -> dict:
    run_dir = out_root / cond["name"]
    rec = {"name": cond["name"], "corner": cond["corner"], "section": cond["section"],
           "temp_C": cond["temp_C"], "vdd_V": cond["vdd_V"], "run_id": run_id,
           "run_dir": str(run_dir)}
    try:
        for old in run_dir.glob("*.dat"):
            old.unlink()
        dut = prepare_dut(netlist, cell, run_dir)
        subs = circuit_subs(cell, cond, dut, op, spec, lib_path)
        out = ngspice.run(corner_deck(subs), run_dir, "bench", timeout=TIMEOUT_S)
        vals = ngspice.read_values(out)
        vodpk = _row(spec, "output_cm")["vod_V"]
        rec.update(analyse_corner(vals, run_dir, vodpk, op["vocm_V"], psrr_freq_hz(spec)))
        rec["ok"] = all(c["ok"] for c in rec["checks"])
        if not rec["ok"]:
            bad = [c["figure"] for c in rec["checks"] if not c["ok"]]
            rec["error"] = "figure and independent figure disagree: " + ", ".join(bad)
    except (ngspice.NgspiceError, BenchError, OSError, ValueError, KeyError) as exc:
        rec.update(ok=False, error=f"{type(exc).__name__}: {exc}")
    return rec


def run_mc_chunk(cell: str, mc: dict, first: int, last: int, netlist: Path, op: dict,
                 spec: dict, out_root: Path, lib_path=None) -> dict:
    """Samples first..last-1 of the Monte Carlo in one ngspice process and run folder."""
    run_dir = out_root / f"{mc['name']}_{first:02d}_{last - 1:02d}"
    cond = {"name": mc["name"], "corner": mc["section"], "section": mc["section"],
            "temp_C": mc["temp_C"], "vdd_V": mc["vdd_V"]}
    try:
        for old in run_dir.glob("*.dat"):
            old.unlink()
        dut = prepare_dut(netlist, cell, run_dir)
        subs = circuit_subs(cell, cond, dut, op, spec, lib_path)
        out = ngspice.run(mc_deck(subs, mc["seed"], first, last), run_dir, "mc",
                          timeout=TIMEOUT_S * (last - first + 1))
        vals = ngspice.read_values(out)
        vodpk = _row(spec, "output_cm")["vod_V"]
        return {"ok": True, "run_dir": str(run_dir),
                "samples": analyse_mc(vals, run_dir, first, last, vodpk, op["vocm_V"],
                                      psrr_freq_hz(spec))}
    except (ngspice.NgspiceError, BenchError, OSError, ValueError, KeyError) as exc:
        return {"ok": False, "run_dir": str(run_dir),
                "error": f"samples {first}..{last - 1}: {type(exc).__name__}: {exc}"}


def merge_mc(mc: dict, chunks: list[dict], run_id: str, vocm_ref: float) -> dict:
    rec = {"name": mc["name"], "section": mc["section"], "temp_C": mc["temp_C"],
           "vdd_V": mc["vdd_V"], "runs": int(mc["runs"]), "seed": int(mc["seed"]),
           "run_id": run_id, "run_dirs": [c["run_dir"] for c in chunks],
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
              out_root: Path | None = None, lib_path=None, with_mc: bool = True) -> dict:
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
    stamp = invocation_stamp()
    with cf.ThreadPoolExecutor(max_workers=max(1, int(jobs))) as pool:
        futs = [pool.submit(run_condition, cell, view, c, netlist, op, spec, out_root,
                            run_id_for(set_name, view, c["name"], stamp), lib_path) for c in conds]
        fut_mc = ([pool.submit(run_mc_chunk, cell, mc, a, b, netlist, op, spec, out_root, lib_path)
                   for a, b in mc_chunks(mc["runs"], jobs)] if with_mc else [])
        cond_recs = [f.result() for f in futs]
        mc_rec = (merge_mc(mc, [f.result() for f in fut_mc],
                           run_id_for(set_name, view, mc["name"], stamp), op["vocm_V"])
                  if with_mc else None)
    ok = all(r["ok"] for r in cond_recs) and (mc_rec is None or mc_rec["ok"])
    return {
        "cell": cell, "view": view, "set": set_name, "stamp": stamp,
        "netlist": {"path": str(netlist), "sha256": sha256(netlist)},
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
        if "worst" in m:
            lines.append(f"    worst: {m['worst']['sample']} vocm {_fmt(m['worst']['vocm_V'])} V")
    lines.append("bench " + ("passed its figure checks" if res["ok"] else "FAILED"))
    return "\n".join(lines)


def write_standin(cell: str, path: Path) -> Path:
    """A stand-in DUT netlist written straight from the sizing table, for use only while
    no xschem netlist exists (device lines with mult and m both set)."""
    table = yaml.safe_load(paths.SIZING.read_text())["cells"][cell]
    lines = [f"* stand-in {cell} written from the sizing table by capshare.bench.write_standin",
             f".subckt {cell} " + " ".join(table["ports"])]
    for name, d in table["devices"].items():
        m = int(d.get("m", 1))
        lines.append(f"X{name} {d['d']} {d['g']} {d['s']} {d['b']} {d['model']} "
                     f"L={d['l']} W={d['w']} nf={d['nf']} mult={m} m={m}")
    lines.append(f".ends {cell}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def default_netlist(cell: str, view: str = "sch") -> Path:
    """The DUT netlist available for a view: the xschem netlist (sch) or the R+C extracted
    one (pex); for sch, while no xschem netlist exists, capshare.netlist's subckt, else a
    stand-in from the sizing table."""
    b = paths.cell_build(cell)
    if view == "pex":
        return b / f"{cell}.pex.spice"
    p = b / f"{cell}.spice"
    if p.exists():
        return p
    out = paths.BUILD / "bench" / f"{cell}.table.spice"
    try:
        from . import netlist as _nl  # written by another step; may not exist yet
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(_nl.subckt(cell))
        return out
    except ImportError:
        return write_standin(cell, paths.BUILD / "bench" / f"{cell}.standin.spice")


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
