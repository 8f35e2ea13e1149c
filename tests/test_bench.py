"""The OTA benches: the CI flow's runs of the ci set (every built cell, schematic and reduced
extracted netlist, read from build/<cell>/bench/<view>/results.json), each figure against
its independent figure, and runs that must fail (a control script that stops early, a
wrong kit name)."""
import json
import math

import numpy as np
import pytest

from capshare import bench, ngspice, paths, spec as specmod

CELL = "ota_cmfb_gatepair"     # the cell of the unit tests that simulate on their own
BUILT = [c for c, d in specmod.load()["cells"].items() if d.get("built")]


@pytest.fixture(scope="module", params=[(c, v) for c in BUILT for v in bench.VIEWS],
                ids=lambda cv: f"{cv[0]}-{cv[1]}")
def ci_run(request):
    cell, view = request.param
    f = bench.results_path(cell, view)
    assert f.is_file(), f"{paths.rel(f)} missing: the CI flow's {view} benches of {cell} did not run"
    res = json.loads(f.read_text())
    assert res["set"] == "ci" and res["cell"] == cell and res["view"] == view
    return res


def test_ci_run_passes_its_checks(ci_run):
    errors = [c.get("error") for c in ci_run["conditions"] if not c["ok"]]
    assert not errors, errors
    assert ci_run["monte_carlo"]["ok"], ci_run["monte_carlo"].get("error")
    assert ci_run["ok"]


def test_ci_run_covers_ci_conditions(ci_run):
    spec = bench.load_spec()
    want = [bench.cond_name(c["corner"], c["temp_C"], c["vdd_V"]) for c in spec["ci"]["conditions"]]
    assert [c["name"] for c in ci_run["conditions"]] == want
    assert len(ci_run["monte_carlo"]["samples"]) == spec["ci"]["monte_carlo"]["runs"]
    assert bench.sha256(paths.ROOT / ci_run["netlist"]["path"]) == ci_run["netlist"]["sha256"]
    for c in ci_run["conditions"]:
        assert c["name"] in c["run_id"] and ci_run["stamp"] in c["run_id"]


def test_each_figure_agrees_with_its_independent_figure(ci_run):
    for c in ci_run["conditions"]:
        for fig, (kind, tol) in bench.CHECK_TOL.items():
            a = c["figures"][fig]
            b = c["independent"][bench.INDEPENDENT[fig]]
            if a is None or b is None:
                assert a is None and b is None, (c["name"], fig)
                assert fig in c["unreached"]
                continue
            assert math.isfinite(a) and math.isfinite(b)
            diff = abs(a - b) if kind == "abs" else abs(a - b) / max(abs(a), abs(b))
            assert diff <= tol, (c["name"], fig, a, b)
    for s in ci_run["monte_carlo"]["samples"]:
        for fig in bench.MC_FIGURES:
            a, b = s["figures"][fig], s["independent"][bench.INDEPENDENT[fig]]
            if a is None or b is None:
                assert a is None and b is None
                continue
            assert abs(a - b) <= bench.CHECK_TOL[fig][1], (s["name"], fig, a, b)


def test_figures_are_plausible(ci_run):
    # Sanity of sign and scale, not limits: a gain above 0 dB, a margin within (0, 180),
    # the supply current above the bias current pushed in, CM figures inside the rails.
    for c in ci_run["conditions"]:
        f = c["figures"]
        assert f["gain_db"] > 0
        assert 0 < f["pm_deg"] < 180
        assert f["idd_uA"] > ci_run["operating"]["ibias_uA"]
        for k in ("vocm_pos_V", "vocm_neg_V"):
            if f[k] is not None:
                assert 0 < f[k] < c["vdd_V"]
        if f["vocm_V"] is not None:
            assert abs(f["vocm_V"] - 0.9) == max(abs(f["vocm_pos_V"] - 0.9), abs(f["vocm_neg_V"] - 0.9))
        if f["idd_uA"] is not None:
            assert f["idd_uA"] == max(f["idd0_uA"], f["idd_pos_uA"], f["idd_neg_uA"])


def test_monte_carlo_samples_differ(ci_run):
    vals = [s["vid0_V"] for s in ci_run["monte_carlo"]["samples"]]
    assert len(set(vals)) == len(vals)


# ---- the agreement check catches a factor of 2, a swapped sign, min for max --------------

def test_compare_catches_gross_errors():
    assert not bench.compare("gain_db", 60.0, 60.0 - 20 * math.log10(2))["ok"]   # factor 2
    assert not bench.compare("pm_deg", 60.0, 120.0)["ok"]                         # 180 - x
    assert not bench.compare("ugf_Hz", 1e8, 2e8)["ok"]
    assert not bench.compare("vocm_V", 0.95, 0.85)["ok"]                          # mirrored
    assert not bench.compare("idd_uA", 300.0, 150.0)["ok"]
    assert not bench.compare("idd_uA", 300.0, 306.5)["ok"]                        # 2.2 %
    assert not bench.compare("idd_uA", 300.0, 303.2)["ok"]                        # 1.06 %
    assert bench.compare("idd_uA", 300.0, 302.9)["ok"]                            # 0.96 %
    assert not bench.compare("vocm_pos_V", None, 0.9)["ok"]
    assert bench.compare("vocm_pos_V", None, None)["ok"]


@pytest.mark.parametrize("order", [1, -1])
def test_farther_and_greatest_both_orders(order):
    a, b = (0.95, 0.88)[::order]
    assert bench.farther(a, b, 0.9) == 0.95
    a, b = (0.86, 0.93)[::order]
    assert bench.farther(a, b, 0.9) == 0.86
    vals = (100.0, 300.0, 200.0)[::order]
    assert bench.greatest(*vals) == 300.0
    assert bench.greatest(100.0, None) is None


def test_independent_methods_on_known_data():
    # a cubic transfer with slope 1000 at the crossing
    vid = np.linspace(-1e-4, 1e-4, 41) + 2e-5
    x = vid - 2e-5
    vod = 1000 * x - 2e9 * x ** 3
    assert bench.slope_at_zero(vid, vod) == pytest.approx(1000, rel=1e-6)
    # interpolation at a target
    assert bench.interp_at(np.array([0.7, 0.9]), np.array([1.0, 2.0]), 0.8) == pytest.approx(1.5)
    assert bench.interp_at(np.array([0.7, 0.75]), np.array([1.0, 2.0]), 0.8) is None
    # two-pole loop: T = A0 / ((1 + s/p1)(1 + s/p2))
    f = np.logspace(0, 10, 1001)
    s = 2j * np.pi * f
    a0, p1, p2 = 1000.0, 2 * np.pi * 1e4, 2 * np.pi * 1e7
    t = a0 / ((1 + s / p1) * (1 + s / p2))
    ugf, pm = bench.loop_crossing(f, t.real, t.imag)
    w = 2 * np.pi * ugf
    assert abs(a0 / abs((1 + 1j * w / p1) * (1 + 1j * w / p2))) == pytest.approx(1.0, rel=1e-2)
    want = 180 - math.degrees(math.atan(w / p1) + math.atan(w / p2))
    assert pm == pytest.approx(want, abs=0.2)


# ---- runs that must fail ------------------------------------------------------------------

def _subs(tmp_path, lib_path=None):
    spec = bench.load_spec()
    op = bench.load_operating(CELL)
    conds, _ = bench.conditions_for("ci", spec)
    dut = bench.prepare_dut(bench.default_netlist(CELL, "sch"), CELL, tmp_path)
    return bench.circuit_subs(CELL, conds[0], dut, op, spec, lib_path), op, spec, conds[0]


def _vdevs():
    dut = bench.default_netlist(CELL, "sch")
    ports, devs = bench.dut_devices(dut, CELL)
    return bench.vdd_devices(ports, devs)


def test_truncated_control_script_fails(tmp_path):
    subs, op, spec, _ = _subs(tmp_path)
    vdevs = _vdevs()
    deck = bench.corner_deck(subs, bench.POINTS, bench.device_current_blocks(vdevs))
    cut = deck.index("* capshare OTA bench block: the servo at Vod = VODPK")
    deck = deck[:cut] + "quit\n.endc\n.end\n"
    out = ngspice.run(deck, tmp_path, "short", timeout=300)
    vals = ngspice.read_values(out)
    with pytest.raises((ngspice.NgspiceError, bench.BenchError)):
        bench.analyse_corner(vals, tmp_path, 0.8, op["vocm_V"], 1e3, vdevs, op["ibias_uA"] * 1e-6)


# ---- the independent supply current: the devices on the VDD net --------------------------

def test_vdd_devices_of_the_schematic():
    vdevs = _vdevs()
    names = {d["name"].lower() for d in vdevs}
    # every pmos top source and bias pmos sits on VDD; no nmos does
    assert names and all("pfet" in d["model"] for d in vdevs)
    assert all(d["weight"] == 1.0 for d in vdevs)


def test_device_current_sum_catches_a_missing_branch(ci_run):
    # the independent figure agrees within 1 %; leaving out the smallest VDD-net branch
    # (a bias branch of about 10 uA in 250 uA, 4 %) must break the agreement
    c = ci_run["conditions"][0]
    full = c["independent"]["idd0_uA_dev"]
    assert bench.compare("idd0_uA", c["figures"]["idd0_uA"], full)["ok"]
    assert not bench.compare("idd0_uA", c["figures"]["idd0_uA"], full - 10.0)["ok"]
    vdevs = _vdevs()
    vals = {f"idev_zero_{i}_A": 0.0 for i in range(len(vdevs))}
    assert bench.idd_from_devices(vals, vdevs, "zero", 10e-6) == pytest.approx(10e-6)
    with pytest.raises(bench.BenchError):
        bench.idd_from_devices({}, vdevs, "zero", 10e-6)


def test_vdd_devices_refuses_what_it_cannot_count():
    ports = ["VDD", "VSS", "A"]
    with pytest.raises(bench.BenchError):
        bench.vdd_devices(ports, [{"name": "XR1", "nodes": ["VDD", "A", "VSS", "VSS"],
                                   "model": "sky130_fd_pr__res_high_po"}])
    with pytest.raises(bench.BenchError):
        bench.vdd_devices(ports, [{"name": "XM1", "nodes": ["A", "A", "VSS", "VSS"],
                                   "model": "sky130_fd_pr__nfet_01v8"}])
    # Magic may name either channel terminal the drain: both orientations count, a dummy
    # with both on VDD counts 0
    v = bench.vdd_devices(["VDD"], [
        {"name": "X0", "nodes": ["A.t1", "G", "VDD.t3", "VDD.t4"], "model": "sky130_fd_pr__pfet_01v8"},
        {"name": "X1", "nodes": ["VDD.t9", "G", "A.t2", "VDD.t4"], "model": "sky130_fd_pr__pfet_01v8"},
        {"name": "X2", "nodes": ["VDD.t5", "VDD", "VDD.t6", "VDD"], "model": "sky130_fd_pr__pfet_01v8"}])
    assert [d["weight"] for d in v] == [1.0, 1.0, 0.0]
    assert v[0]["vector"] == "@m.x1.x0.msky130_fd_pr__pfet_01v8[id]"
    vals = {"idev_pos_0_A": 1e-5, "idev_pos_1_A": -2e-5, "idev_pos_2_A": 1e-9}
    assert bench.idd_from_devices(vals, v, "pos", 0.0) == pytest.approx(3e-5)


# ---- starting points of the extracted view ------------------------------------------------

def test_op_dump_and_nodesets(tmp_path):
    f = tmp_path / "op_zero.txt"
    f.write_text("outp = 9.0e-01\noutn = 8.9e-01\nibias = 7.0e-01\nvs = 1e-4\noutpl = 0.9\n"
                 "outnl = 0.9\nibiasl = 0.7\nx1.cmr = 7.0e-01\nx2.cmr = 7.1e-01\n"
                 "m.x1.xm1.msky130_fd_pr__nfet_01v8#body = 1e-9\n")
    op = bench.read_op_dump(f)
    assert "m.x1.xm1.msky130_fd_pr__nfet_01v8#body" not in op and op["x1.cmr"] == 0.7
    deck = ("X1 vdd vss inp inn outp outn vcm ibias cell\n"
            "X2 vddl vss inpl innl outpl outnl vcm ibiasl cell\n")
    ports = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS"]
    lines = bench.nodeset_lines(deck, ports, {"CMR.t5", "CMR.n2", "OUTP.t1", "OUTP"}, op).splitlines()
    assert ".nodeset v(x1.cmr.t5)=0.7" in lines and ".nodeset v(x2.cmr.n2)=0.71" in lines
    assert ".nodeset v(x1.outp.t1)=0.9" in lines          # a port's node: the outer net
    assert not any(l.startswith(".nodeset v(x1.outp)=") for l in lines)
    with pytest.raises(bench.BenchError):                  # a net the schematic lacks
        bench.nodeset_lines(deck, ports, {"NEW.t1"}, op)
    with pytest.raises(bench.BenchError):
        bench.read_op_dump(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("x1.cmr 0.7\n")
    with pytest.raises(bench.BenchError):
        bench.read_op_dump(tmp_path / "bad.txt")


def test_joint_estimates_interpolate_along_the_divider(tmp_path):
    # a divider half drawn as three equal segments from FP to CMX: the joints start at the
    # schematic's voltage one and two thirds of the way along (not both at the ends' mean),
    # in both directions of the voltage drop; a parasitic R of a few ohm adds nothing
    # visible; a joint that reaches no named node gets no estimate
    dut = tmp_path / "dut.spice"
    dut.write_text(
        ".subckt cell VDD VSS FP CMX\n"
        "X1 FP.t1 J1 VSS sky130_fd_pr__res_high_po w=0.5 l=28\n"
        "X2 J1 J2.t0 VSS sky130_fd_pr__res_high_po w=0.5 l=28\n"
        "R1 J2.t0 J2 2.5\n"
        "X3 J2 CMX VSS sky130_fd_pr__res_high_po w=0.5 l=28\n"
        "R2 FP FP.t1 1.0\n"
        "X4 FP VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        "X5 CMX VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        ".ends\n")
    est = bench.joint_estimates(dut, "cell")
    assert {"j1", "j2"} <= set(est)
    for fp, cmx in ((1.2, 0.6), (0.6, 1.2)):
        op = {"x1.fp": fp, "x1.cmx": cmx}
        assert est["j1"]("x1", {}, op) == pytest.approx(fp + (cmx - fp) / 3, abs=1e-4)
        assert est["j2"]("x1", {}, op) == pytest.approx(fp + 2 * (cmx - fp) / 3, abs=1e-4)
    assert est["j1"]("x1", {}, {}) is None


def test_convergence_counts_each_fallback():
    out = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
           "Note: Starting true gmin stepping\nTotal iterations = 1234\n")
    c = bench.convergence(out)
    assert c["dynamic_gmin"] == 1 and c["true_gmin"] == 1 and c["source_stepping"] == 0
    assert c["iterations"] == 1234 and c["fallback"] is True
    c = bench.convergence("Total iterations = 7\n")
    assert c["fallback"] is False and c["iterations"] == 7


def test_wrong_kit_fails(tmp_path):
    spec = bench.load_spec()
    op = bench.load_operating(CELL)
    conds, _ = bench.conditions_for("ci", spec)
    bad_lib = paths.PDK_ROOT / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    rec = bench.run_condition(CELL, "sch", conds[0], bench.default_netlist(CELL, "sch"), op, spec,
                              tmp_path, "test/sch/nokit/0", lib_path=bad_lib)
    assert rec["ok"] is False
    assert "error" in rec and "figures" not in rec


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run_bench(CELL, "sch", "ci", tmp_path / "absent.spice", out_root=tmp_path)


def test_netlist_without_subckt_fails(tmp_path):
    p = tmp_path / "other.spice"
    p.write_text(".subckt something a b\nR1 a b 1k\n.ends\n")
    with pytest.raises(bench.BenchError):
        bench.prepare_dut(p, CELL, tmp_path / "run")


def test_garbled_data_file_fails(tmp_path):
    p = tmp_path / "x.dat"
    p.write_text(" vid vod voc\n 1e-3 0.1 0.9\n 2e-3 nan 0.9\n")
    with pytest.raises(bench.BenchError):
        bench.read_dat(p)
    p.write_text(" vid vod voc\n 1e-3 0.1\n 2e-3 0.2 0.9\n")
    with pytest.raises(bench.BenchError):
        bench.read_dat(p)
    with pytest.raises(bench.BenchError):
        bench.read_dat(tmp_path / "absent.dat")


def test_monte_carlo_split_draws_the_same_samples(tmp_path):
    # Samples 2..3 analysed alone (each sample seeded by its own index) must equal the
    # same samples of the CI flow's run, however that run split its samples over processes.
    ref_run = json.loads(bench.results_path(CELL, "sch").read_text())
    spec = bench.load_spec()
    op = bench.load_operating(CELL)
    _, mc = bench.conditions_for("ci", spec)
    chunk = bench.run_mc_chunk(CELL, mc, 2, 4, bench.default_netlist(CELL, "sch"), op, spec, tmp_path)
    assert chunk["ok"], chunk.get("error")
    ref = {s["index"]: s for s in ref_run["monte_carlo"]["samples"]}
    assert [s["index"] for s in chunk["samples"]] == [2, 3]
    for s in chunk["samples"]:
        assert s["vid0_V"] == ref[s["index"]]["vid0_V"]
        assert s["figures"]["vocm_V"] == ref[s["index"]]["figures"]["vocm_V"]


def test_extracted_view_started_from_the_schematic_without_fallback(ci_run):
    # every operating point of the extracted view starts from the schematic's solution; a
    # fallback would be reported in 'convergence' (this is the record, not a time limit)
    if ci_run["view"] != "pex":
        return
    for c in ci_run["conditions"]:
        assert c["started_from"].endswith(c["name"]), c["name"]
        assert c["convergence"]["processes"] == len(bench.POINTS)
        assert c["convergence"]["fallback"] is False, (c["name"], c["convergence"])


# ---- rejection (CMRR, PSRR, VDD to output CM): on the module-scoped run ------------------

def _rej_records(run):
    return list(run["conditions"]) + list(run["monte_carlo"]["samples"])


def test_rejection_figures_present_finite_or_null_with_reason(ci_run):
    for rec in _rej_records(ci_run):
        f = rec["figures"]
        for k in bench.REJ_FIGURES:
            assert k in f, (rec["name"], k)
            if f[k] is None:
                assert k in ("cmrr_db", "psrr_db") and "symmetric" in rec["unreached"][k]
            else:
                assert isinstance(f[k], float) and math.isfinite(f[k]), (rec["name"], k, f[k])
        assert f["vdd_vocm_db"] < 0        # the output CM moves less than VDD


def test_rejection_agrees_with_the_servo_method(ci_run):
    want = set(bench.REJ_CHECKS)
    for rec in _rej_records(ci_run):
        have = {(c["figure"], c["independent"]): c for c in rec["checks"] if c["figure"] in bench.REJ_FIGURES}
        assert set(have) == want, rec["name"]
        for key, c in have.items():
            assert c["ok"], (rec["name"], key, c)
            if c["value"] is not None and c["independent_value"] is not None:
                assert abs(c["value"] - c["independent_value"]) <= bench.REJ_TOL_DB
                assert (c["ratio"] > 0) == (c["independent_ratio"] > 0), (rec["name"], key)


def test_rejection_finite_under_mismatch(ci_run):
    # the Monte Carlo samples carry mismatch: CMRR and PSRR are numbers there, and PSRR at
    # 1 kHz matches the AC curve at 1 Hz (the dominant pole lies far above 1 kHz)
    # (a sample whose mismatch happens to leave the VDD-to-differential gain below the
    # bench's resolution has no PSRR figure, with that reason; most samples have one)
    with_psrr = 0
    for s in ci_run["monte_carlo"]["samples"]:
        f, i = s["figures"], s["independent"]
        assert f["cmrr_db"] is not None, s["name"]
        assert 20 < f["cmrr_db"] < 140
        if f["psrr_db"] is None:
            # below the resolution by both of the other methods too, never by one alone
            assert "resolution" in s["unreached"]["psrr_db"], s["name"]
            assert i["psrr_db_servo"] is None and i["psrr_db_ac_1Hz"] is None, (s["name"], i)
            continue
        with_psrr += 1
        assert 20 < f["psrr_db"] < 140
        assert abs(f["psrr_db"] - i["psrr_db_ac_1Hz"]) <= bench.REJ_TOL_DB
        assert i["psrr_freq_Hz"] == pytest.approx(1e3) and i["cmrr_freq_Hz"] == pytest.approx(1.0)
    assert with_psrr >= len(ci_run["monte_carlo"]["samples"]) / 2


def test_compare_ratio_catches_gross_errors():
    r = 1e-4                                                        # 80 dB
    assert bench.compare_ratio("cmrr_db", "x", r, r * 1.2)["ok"]
    assert not bench.compare_ratio("cmrr_db", "x", r, 2 * r)["ok"]           # factor 2: 6 dB
    assert not bench.compare_ratio("cmrr_db", "x", r, r / 2)["ok"]
    assert not bench.compare_ratio("cmrr_db", "x", r, -r)["ok"]              # swapped sign
    assert not bench.compare_ratio("psrr_db", "x", -r, r)["ok"]
    assert bench.compare_ratio("cmrr_db", "x", 1e-12, -3e-11)["ok"]          # both below the floor
    assert not bench.compare_ratio("cmrr_db", "x", 1e-12, 1e-5)["ok"]        # one resolved, one not
    assert bench.compare_ratio("cmrr_db", "x", 1e-12, 1.2e-7)["ok"]          # at the floor
    # near the floor (within 2x of it) two ratios agree when they lie within the floor of each
    # other (the gatepair's extracted PSRR at sf -40 C 1.62 V: 134.9 dB and 138.7 dB); past
    # the floor's distance, or at twice the floor, a factor of 2 or a swapped sign still fails
    assert bench.compare_ratio("psrr_db", "x", 1.796e-7, 1.159e-7)["ok"]
    assert bench.compare_ratio("psrr_db", "x", 1.159e-7, 1.796e-7)["ok"]
    assert not bench.compare_ratio("psrr_db", "x", 1.796e-7, -1.159e-7)["ok"]
    assert not bench.compare_ratio("psrr_db", "x", 2.02e-7, 1.01e-7)["ok"]
    assert not bench.compare_ratio("psrr_db", "x", 1.01e-7, 2.02e-7)["ok"]
    c = bench.compare_ratio("cmrr_db", "x", 1e-4, 1e-4)
    assert c["value"] == pytest.approx(80.0) and c["independent_value"] == pytest.approx(80.0)
    g = bench.compare_ratio("vdd_vocm_db", "x", 0.01, 0.01, sign=1.0)
    assert g["value"] == pytest.approx(-40.0)
    with pytest.raises(bench.BenchError):
        bench.compare_ratio("cmrr_db", "x", math.nan, 1e-4)


def _write_rej(tmp_path, prefix="", adm=3000.0, acd=0.3, avd=-0.003, avc=0.004, drop=None):
    f = np.logspace(0, 4, 41)
    cols = {"rej_dm": {"vdr": adm * np.ones(41), "vdi": np.zeros(41), "vcr": np.zeros(41),
                       "vci": np.zeros(41)},
            "rej_cm": {"vdr": acd * np.ones(41), "vdi": np.zeros(41)},
            "rej_dd": {"vdr": avd * np.ones(41), "vdi": np.zeros(41), "vcr": avc * np.ones(41),
                       "vci": np.zeros(41)}}
    for name, c in cols.items():
        if name == drop:
            continue
        names = ["frequency"] + list(c)
        rows = np.column_stack([f] + [c[k] for k in c])
        (tmp_path / f"{prefix}{name}.dat").write_text(
            " ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows) + "\n")
    step = 2 * bench.REJ_CM_STEP_V
    return {prefix + "rej_cmp_vod_V": 1e-7, prefix + "rej_cmm_vod_V": 1e-7,
            prefix + "rej_cm_dvid_V": -acd / adm * step,
            prefix + "rej_vddp_vod_V": 0.0, prefix + "rej_vddm_vod_V": 0.0,
            prefix + "rej_vdd_dvid_V": -avd / adm * 2 * bench.REJ_VDD_STEP_V,
            prefix + "rej_vdd_dvoc_V": avc * 2 * bench.REJ_VDD_STEP_V, prefix + "rej_ok": 1.0}


def test_analyse_rejection_on_known_data(tmp_path):
    vals = _write_rej(tmp_path, "mc3_")
    r = bench.analyse_rejection(vals, tmp_path, "mc3_")
    assert r["figures"]["cmrr_db"] == pytest.approx(80.0)          # 3000 / 0.3
    assert r["figures"]["psrr_db"] == pytest.approx(120.0)         # 3000 / 0.003
    assert r["figures"]["vdd_vocm_db"] == pytest.approx(20 * math.log10(0.004))
    assert all(c["ok"] for c in r["checks"])
    # a symmetric circuit: null with the reason, never inf
    vals = _write_rej(tmp_path, acd=0.0, avd=1e-12)
    r = bench.analyse_rejection(vals, tmp_path)
    assert r["figures"]["cmrr_db"] is None and r["figures"]["psrr_db"] is None
    assert "symmetric" in r["unreached"]["cmrr_db"] and "symmetric" in r["unreached"]["psrr_db"]
    # the servo's sign swapped: the check fails
    vals = _write_rej(tmp_path)
    vals["rej_cm_dvid_V"] = -vals["rej_cm_dvid_V"]
    r = bench.analyse_rejection(vals, tmp_path)
    assert not next(c for c in r["checks"] if c["independent"] == "cmrr_db_servo")["ok"]


@pytest.mark.parametrize("damage", ["file", "value", "nan", "residual"])
def test_analyse_rejection_garbled_fails(tmp_path, damage):
    vals = _write_rej(tmp_path, drop="rej_cm" if damage == "file" else None)
    if damage == "value":
        del vals["rej_vdd_dvid_V"]
    if damage == "nan":
        vals["rej_cm_dvid_V"] = math.nan
    if damage == "residual":
        vals["rej_cmp_vod_V"] = 1e-3          # the servo did not hold Vod during the step
    with pytest.raises((bench.BenchError, ngspice.NgspiceError)):
        bench.analyse_rejection(vals, tmp_path)


# ---- common-mode loop, step and well current (tests/test_cmloop.py has the unit tests) -------

def test_ci_run_has_the_common_mode_loop_at_every_point(ci_run):
    for c in ci_run["conditions"]:
        f, i = c["figures"], c["independent"]
        for pt in bench.POINTS:
            for k in bench.LOOP_FIGS:
                assert f"cm_{pt}_{k}" in f, (c["name"], pt, k)
                if f[f"cm_{pt}_{k}"] is None:
                    assert c["unreached"][f"cm_{pt}_{k}"], (c["name"], pt, k)
            if f[f"cm_{pt}_pm_deg"] is not None:
                assert abs(f[f"cm_{pt}_pm_deg"] - i[f"cm_{pt}_pm_deg_sides"]) <= bench.CM_TOL["pm_deg"][1]
        if ci_run["view"] in bench.STEP_VIEWS:
            assert f["cm_step_recovery_s"] is not None and f["cm_pull_dn_recovery_s"] is not None
            assert f["cm_pull_up_recovery_s"] is not None
        else:       # the step transients run on the schematic only, said so per figure
            for k in bench.STEP_FIGURES:
                assert f.get(k) is None and c["unreached"][k] == bench.STEP_NOT_RUN, (c["name"], k)
        checks = [x for x in c["checks"] if x["figure"].startswith(("cm_", "well_"))]
        assert checks and all(x["ok"] for x in checks), c["name"]


def test_ci_run_well_current_present_only_with_an_output_bulk(ci_run):
    for c in ci_run["conditions"]:
        wells = c["cm_probe"]["wells"]
        if any(w["net"] in ("OUTP", "OUTN") for w in wells):
            assert c["figures"]["well_nA"] is not None
            assert c["figures"]["well_nA"] == pytest.approx(c["independent"]["well_nA_ammeter"], rel=0.01, abs=1e-6)
        else:
            assert c["figures"]["well_nA"] is None and "absent" in c["unreached"]["well_nA"]


def test_operating_nodesets_from_the_table():
    """The schematic view's starting estimates: an output port by both instances' outer
    nodes, an internal net inside both instances; nothing when the table gives none; a
    garbled entry or a port the bench drives fails."""
    from capshare import bench as B
    text = B.output_nodesets({"nodeset": {"OUTP": 0.9, "CMC": 0.65}})
    assert text.splitlines() == [".nodeset v(outp)=0.9", ".nodeset v(outpl)=0.9",
                                 ".nodeset v(x1.cmc)=0.65", ".nodeset v(x2.cmc)=0.65"]
    assert B.output_nodesets({}) == ""
    for bad in ({"nodeset": [0.9]}, {"nodeset": {"CMC": "x"}}, {"nodeset": {"CMC": float("nan")}},
                {"nodeset": {"CMC": True}}, {"nodeset": {"1bad": 0.6}}, {"nodeset": {"VDD": 1.8}},
                {"nodeset": {"INP": 1.0}}):
        with pytest.raises(B.BenchError):
            B.output_nodesets(bad)


def test_a_non_physical_operating_point_fails():
    """A node of the cell far outside the rails (a resistor model solved at hundreds of volts)
    fails; just inside the margin on each side passes; the bench's own nodes are not judged."""
    from capshare import bench as B
    m = B.PHYSICAL_MARGIN_V
    good = {"x1.cmx": 0.45, "outp": 0.9, "vs": 5.0, "x2.fp": -m + 1e-3, "x1.cte": 1.8 + m - 1e-3}
    B.check_physical(good, 1.8, "t")
    for n, v in (("x1.cmx", 742.0), ("x2.cmx", -742.0), ("x1.fp", -m - 1e-3), ("outn", 1.8 + m + 1e-3)):
        with pytest.raises(B.BenchError, match="not physical"):
            B.check_physical({**good, n: v}, 1.8, "t")
