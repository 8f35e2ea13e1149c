"""The common-mode loop's figures (loop gain, unity-gain frequency, phase margin at each servo
point; a common-mode step and two pulls) and the bulk junction (well) current: the bench
copy's terminal moves, the loop-gain formulas on a known two-port, the step's measures on
known responses, the largest-value selections in both orders, and the judge's project check
of the common-mode loop's phase margin (limits just past each side, one failing point among
passing ones, garbled inputs)."""
import copy
import json
import math

import numpy as np
import pytest

from capshare import bench, judge, paths

CASE = paths.ROOT / "tests" / "cases" / "judge_ci" / "results.json"
CELL = "ota_cmfb_gatepair"
SPEC = judge.load_spec()
PVT = ["tt_27C_1.8V", "ss_m40C_1.62V", "ff_125C_1.98V"]


# ---- the bench copy ------------------------------------------------------------------------

def _write(tmp_path, text, name="dut.spice"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_bench_copy_moves_gate_and_bulk_sense_terminals_only(tmp_path):
    dut = _write(tmp_path, "\n".join([
        ".subckt c VDD VSS INP INN OUTP OUTN VCM IBIAS",
        "XM1 OUTP VB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1",         # drain on OUTP: stays
        "XM12 CMS VSS CTA OUTP.n3 sky130_fd_pr__pfet_01v8 L=1 W=1",    # bulk on OUTP (extracted)
        "XM13 CMC VSS CTA VCM sky130_fd_pr__pfet_01v8 L=1 W=1",        # bulk on VCM: ammeter only
        "XM14 CMS OUTN.t7 CTB VSS sky130_fd_pr__nfet_01v8 L=1 W=1",    # gate on OUTN (extracted)
        "XC1 CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=10 L=10",             # a capacitor: stays
        ".ends c"]))
    text, meta = bench.bench_copy(dut, "c")
    lines = text.splitlines()
    assert lines[1] == ".subckt c__cmprobe VDD VSS INP INN OUTP OUTN VCM IBIAS INJVP INJVN INJIP INJIN"
    assert "XM1 OUTP VB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1" in lines
    assert "XM12 CMS VSS CTA wb_xm12 sky130_fd_pr__pfet_01v8 L=1 W=1" in lines
    assert "VWB_XM12 cmx_p wb_xm12 0" in lines                       # the sense bulk's ammeter
    assert "VWB_XM13 VCM wb_xm13 0" in lines
    assert "XM14 CMS cmx_n CTB VSS sky130_fd_pr__nfet_01v8 L=1 W=1" in lines
    assert "XC1 CMC OUTP sky130_fd_pr__cap_mim_m3_1 W=10 L=10" in lines
    assert "VCMY_p cmy_p OUTP.n3 0" in lines and "VCMY_n cmy_n OUTN.t7 0" in lines
    assert "ECMV_p cmx_p cmy_p INJVP 0 1" in lines and "GCMI_n 0 cmx_n INJIN 0 1" in lines
    assert [w["name"] for w in meta["wells"]] == ["XM12", "XM13"]
    assert meta["sense"]["p"] == [{"device": "XM12", "terminal": "bulk", "node": "OUTP.n3"}]


def test_bench_copy_without_a_sense_terminal_fails(tmp_path):
    dut = _write(tmp_path, ".subckt c VDD VSS INP INN OUTP OUTN VCM IBIAS\n"
                           "XM1 OUTP VB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1\n"
                           "XM2 OUTN VB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1\n.ends c\n")
    with pytest.raises(bench.BenchError):
        bench.bench_copy(dut, "c")


def test_bench_copy_of_the_table_cells():
    from capshare import netlist
    for cell, sense, wells in (("ota_cmfb_gatepair", "gate", []),
                               ("ota_cmfb_bulk", "bulk", ["XM12", "XM13", "XM14", "XM15"])):
        p = paths.BUILD / "bench" / f"{cell}.test.spice"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(netlist.subckt(cell))
        _, meta = bench.bench_copy(p, cell)
        assert [t["device"] for t in meta["sense"]["p"]] == ["XM12"]
        assert [t["device"] for t in meta["sense"]["n"]] == ["XM14"]
        assert {t["terminal"] for s in "pn" for t in meta["sense"][s]} == {sense}
        assert [w["name"] for w in meta["wells"]] == wells


# ---- loop-gain formulas on a known network -----------------------------------------------

F = np.logspace(0, 9, 451)
S = 2j * np.pi * F


def _network(sym=True, rank2=False):
    """A made-up network seen from the probe's nodes (x_p, x_n, y_p, y_n): a passive
    (symmetric) admittance matrix and an active part from the sense nodes x to the driving
    nodes y through one control node (g h^T, rank 1) or two (rank 2)."""
    n = len(F)
    P = np.zeros((n, 4, 4), complex)
    cx = [50e-15, 80e-15] if not sym else [50e-15, 50e-15]
    gy = [1e-8, 3e-8] if not sym else [1e-8, 1e-8]
    for k in range(2):
        P[:, k, k] += 1e-9 + S * cx[k]                     # sense terminal to ground
        P[:, k + 2, k + 2] += gy[k] + S * 1.2e-12          # output to ground
        c = 1e-10 + S * 5e-15                               # sense terminal to its output
        P[:, k, k + 2] -= c
        P[:, k + 2, k] -= c
        P[:, k, k] += c
        P[:, k + 2, k + 2] += c
    ctl = 1.0 / ((1 + S / (2 * np.pi * 1e3)) * (1 + S / (2 * np.pi * 3e7)))
    g = np.array([1e-3, 1e-3 if sym else 0.4e-3])
    h = np.array([1.0, 1.0 if sym else -0.3])
    A = np.zeros((n, 2, 2), complex)
    A += ctl[:, None, None] * np.outer(g, h)
    if rank2:
        A += ctl[:, None, None] * np.outer([0.5e-3, -0.5e-3], [0.2, 0.7])
    Y = P.copy()
    Y[:, 2:, :2] += A
    return Y, P, A


def _runs(Y):
    """The probe's four runs on the network Y (capshare/bench.py probe_runs' form)."""
    runs = {"f": F}
    for run, (vp, vn, ip, inn) in {"vp": (1, 0, 0, 0), "vn": (0, 1, 0, 0),
                                  "ip": (0, 0, 1, 0), "in": (0, 0, 0, 1)}.items():
        M = np.zeros_like(Y)
        M[:, 0] = Y[:, 0] + Y[:, 2]
        M[:, 1] = Y[:, 1] + Y[:, 3]
        M[:, 2, 0], M[:, 2, 2] = 1, -1
        M[:, 3, 1], M[:, 3, 3] = 1, -1
        b = np.broadcast_to(np.array([ip, inn, vp, vn], complex), (len(F), 4))
        z = np.linalg.solve(M, b[..., None])[..., 0]
        cur = np.einsum("nij,nj->ni", Y, z)
        runs[run] = {"x": z[:, :2].T, "y": z[:, 2:].T, "ix": cur[:, :2].T, "iy": cur[:, 2:].T}
    return runs


def _bode(P, A):
    """The loop gain by its definition: with the probe closed (x = y), det(I + Pm^-1 A) - 1,
    Pm the passive network's node admittance (for one control node, h^T Pm^-1 g)."""
    pm = P[:, :2, :2] + P[:, :2, 2:] + P[:, 2:, :2] + P[:, 2:, 2:]
    return np.linalg.det(np.eye(2) + np.linalg.solve(pm, A)) - 1.0


@pytest.mark.parametrize("sym", [True, False])
def test_loop_mimo_and_sides_on_a_known_network(sym):
    Y, P, A = _network(sym)
    runs = _runs(Y)
    want = _bode(P, A)
    assert np.allclose(bench.loop_mimo(runs), want, rtol=1e-7)
    assert np.allclose(bench.loop_sides(runs), want, rtol=1e-4)   # bilateral terms: 2e-6 here
    cm = bench.loop_middlebrook(bench.cm_probe_data(runs))
    if sym:        # the common-mode injection is exact for a symmetric circuit only
        assert np.allclose(cm, want, rtol=1e-6)
    else:
        assert not np.allclose(cm, want, rtol=1e-2)


def test_loop_sides_differs_when_two_control_nodes_carry_the_loop():
    Y, P, A = _network(False, rank2=True)
    runs = _runs(Y)
    assert np.allclose(bench.loop_mimo(runs), _bode(P, A), rtol=1e-7)
    assert not np.allclose(bench.loop_sides(runs), _bode(P, A), rtol=1e-2)


def _quiet_sense(Y, P, factor):
    """The network with every admittance at the sense nodes (to ground and to the outputs)
    scaled by factor: gates that draw ever less current."""
    Y, P = Y.copy(), P.copy()
    for M in (Y, P):
        for k in range(2):
            c = P[:, k, k + 2].copy()                       # sense-to-output coupling (negative)
            M[:, k, k] = (M[:, k, k] + c) * factor - c * factor
            M[:, k, k + 2] *= factor
            M[:, k + 2, k] -= c * (1 - factor)
            M[:, k + 2, k + 2] += c * (1 - factor)
    return Y, P


def test_loop_voltage_matrix_is_exact_for_two_control_nodes_when_the_sense_draws_no_current():
    Y, P, A = _network(False, rank2=True)
    Yq, Pq = _quiet_sense(Y, P, 1e-6)
    runs = _runs(Yq)
    want = _bode(Pq, A)
    assert np.allclose(bench.loop_mimo(runs), want, rtol=1e-6)
    assert abs(bench.loop_voltage_matrix(runs)[0] / want[0] - 1) < 1e-3
    assert abs(bench.loop_sides(runs)[0] / want[0] - 1) > 1e-2        # rank 1 assumed: wrong
    t, how = bench.gain_independent(runs, bench.loop_sides(runs))
    assert how == "vmat" and abs(t[0] / want[0] - 1) < 1e-3
    # with the sense terminals drawing their full current the voltage runs alone are not the
    # loop: the rule falls back to the sides' figure
    runs = _runs(Y)
    assert bench.vmat_error_db(runs, bench.loop_voltage_matrix(runs)[0]) > bench.VMAT_MAX_ERR_DB
    t, how = bench.gain_independent(runs, bench.loop_sides(runs))
    assert how == "sides"


def test_loop_voltage_matrix_catches_a_swapped_sign():
    Y, P, A = _network(False)
    Yq, Pq = _quiet_sense(Y, P, 1e-6)
    runs = _runs(Yq)
    for r in ("vp", "vn"):
        runs[r]["y"] = -runs[r]["y"]
    assert abs(bench.loop_voltage_matrix(runs)[0] / _bode(Pq, A)[0] - 1) > 0.5


def test_loop_figures_last_crossing_matches_and_ignores_the_low_end():
    Y, P, A = _network(False)
    t = _bode(P, A)
    a, why = bench.loop_figures(F, t)
    b = bench.loop_figures_last(F, t)
    assert why is None and b["ugf_Hz"] == pytest.approx(a["ugf_Hz"], rel=1e-9)
    assert b["pm_deg"] == pytest.approx(a["pm_deg"], abs=1e-6)
    assert b["gain_db"] == pytest.approx(a["gain_db"], abs=1e-9)
    # the low end turned negative (as the sides' composition can do where 1 - Tp Tn changes
    # sign): the first-crossing figures give up, the last crossing is unchanged
    bad = t.copy()
    bad[:5] = -bad[:5]
    assert bench.loop_figures(F, bad)[1] is not None
    c = bench.loop_figures_last(F, bad)
    assert c["ugf_Hz"] == pytest.approx(a["ugf_Hz"], rel=1e-9) and c["pm_deg"] == pytest.approx(a["pm_deg"], abs=1e-6)
    # a loop whose gain never falls to 1 in the band has no crossing; a loop with 10 deg less
    # phase at the crossing has 10 deg less margin (the sense of the phase kept)
    assert bench.loop_figures_last(F, t * 1e12)["ugf_Hz"] is None
    d = bench.loop_figures_last(F, t * np.exp(-1j * np.radians(10.0)))
    assert d["pm_deg"] == pytest.approx(a["pm_deg"] - 10.0, abs=1e-6)


def test_loop_mimo_catches_a_swapped_current_sign():
    Y, P, A = _network(False)
    runs = _runs(Y)
    for r in ("vp", "vn", "ip", "in"):
        runs[r]["iy"] = -runs[r]["iy"]
    assert not np.allclose(bench.loop_mimo(runs), _bode(P, A), rtol=1e-2)


def test_loop_figures_of_a_two_pole_loop():
    a0, p1, p2 = 1e4, 2 * np.pi * 1e3, 2 * np.pi * 3e7
    t = a0 / ((1 + S / p1) * (1 + S / p2))
    fig, why = bench.loop_figures(F, t)
    assert why is None
    assert fig["gain_db"] == pytest.approx(80.0, abs=1e-3)
    w = 2 * np.pi * fig["ugf_Hz"]
    assert abs(t[0]) * abs(1 / ((1 + 1j * w / p1) * (1 + 1j * w / p2))) == pytest.approx(1.0, rel=1e-2)
    assert fig["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(w / p1) + math.atan(w / p2)), abs=0.3)
    # no regulation, a sign error: no phase margin, with the reason
    fig, why = bench.loop_figures(F, 0.5 * t / a0)
    assert fig["pm_deg"] is None and "not above 1" in why
    fig, why = bench.loop_figures(F, -t)
    assert fig["pm_deg"] is None and "negative" in why


def test_compare_cm_catches_gross_errors():
    assert bench.compare_cm("cm_zero_pm_deg", 60.0, 61.0, "pm_deg")["ok"]
    assert not bench.compare_cm("cm_zero_pm_deg", 60.0, 120.0, "pm_deg")["ok"]        # 180 - x
    assert not bench.compare_cm("cm_zero_ugf_Hz", 1e7, 2e7, "ugf_Hz")["ok"]           # factor 2
    assert not bench.compare_cm("cm_zero_gain_db", 60.0, 54.0, "gain_db")["ok"]        # factor 2
    assert not bench.compare_cm("cm_zero_pm_deg", None, 60.0, "pm_deg")["ok"]


@pytest.mark.parametrize("order", [1, -1])
def test_least_phase_margin_both_orders(order):
    vals = [70.0, 48.0, 65.0][::order]
    assert bench.least_of(vals) == 48.0
    assert bench.least_of([70.0, None][::order]) is None


# ---- the step's measures --------------------------------------------------------------------

def test_step_prediction_of_a_first_order_response():
    p = 2 * np.pi * 5e6
    h = 1.0 / (1 + S / p)
    t = np.linspace(0, 1e-6, 2001)
    y = bench.step_prediction(F, h, t, 0.0)
    assert np.max(np.abs(y - (1 - np.exp(-p * t)))) < 0.01


def test_settle_and_overshoot_on_known_data():
    t = np.linspace(0, 1e-6, 10001)
    z, wn = 0.3, 2 * np.pi * 10e6
    wd = wn * math.sqrt(1 - z * z)
    y = 1 - np.exp(-z * wn * t) * (np.cos(wd * t) + z / math.sqrt(1 - z * z) * np.sin(wd * t))
    want = 100 * math.exp(-z * math.pi / math.sqrt(1 - z * z))
    assert bench.overshoot_pct(y, 0.0, 1.0) == pytest.approx(want, rel=1e-3)
    assert bench.overshoot_pct(-y, 0.0, -1.0) == pytest.approx(want, rel=1e-3)    # a step down
    tr, ok = bench.settle(t, y, 1.0, 0.05)
    assert ok and 3.0 / (z * wn) * 0.7 < tr < 3.0 / (z * wn) * 1.2
    assert bench.settle(t, np.where(t > 0.9e-6, 2.0, 1.0), 1.0, 0.05)[1] is False   # leaves at the end
    with pytest.raises(bench.BenchError):
        bench.overshoot_pct(y, 1.0, 1.0)


def test_compare_step_fails_without_recovery():
    assert not bench.compare_step("cm_pull_dn_recovery_s", "x", None, None)["ok"]
    assert not bench.compare_step("cm_pull_dn_recovery_s", "x", 1e-7, None)["ok"]
    assert not bench.compare_step("cm_pull_dn_recovery_s", "x", 1e-7, 2e-7)["ok"]      # factor 2
    assert bench.compare_step("cm_pull_dn_recovery_s", "x", 1e-7, 1.1e-7)["ok"]
    assert bench.compare_step("cm_step_recovery_s", "x", 12e-9, 19e-9)["ok"]           # within 10 ns
    assert not bench.compare_step("cm_step_overshoot_pct", "x", 10.0, 20.0)["ok"]


# ---- well current: largest by magnitude, both orders ----------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_largest_well_both_orders(order):
    rows = [{"device": "XM12", "point": "neg", "dev_nA": 25.0},
            {"device": "XM14", "point": "pos", "dev_nA": 3.0},
            {"device": "XM12", "point": "pos", "dev_nA": -0.001}][::order]
    assert bench.largest_well(rows, "dev_nA")["dev_nA"] == 25.0
    rows = [{"device": "A", "point": "zero", "dev_nA": -40.0},
            {"device": "B", "point": "zero", "dev_nA": 30.0}][::order]
    assert bench.largest_well(rows, "dev_nA")["device"] == "A"
    assert judge.largest_well([(("a",), -40.0), (("b",), 30.0)][::order])[0] == ("a",)
    assert judge.largest_well([(("a",), 1.0), (("b",), 30.0)][::order])[0] == ("b",)


def test_analyse_wells_checks_each_device_against_its_ammeter():
    wells = [{"name": "XM12", "net": "OUTP"}, {"name": "XM13", "net": "VCM"}]
    vals = {}
    for pt, a in zip(bench.POINTS, (1e-12, -1e-12, 25e-9)):
        vals.update({f"well_{pt}_0_dev_A": a, f"well_{pt}_0_amm_A": a,
                     f"well_{pt}_1_dev_A": 1e-9, f"well_{pt}_1_amm_A": 1e-9})
    r = bench.analyse_wells(vals, wells)
    assert all(c["ok"] for c in r["checks"])
    assert r["worst"]["device"] == "XM12" and r["worst"]["point"] == "neg"   # VCM device not in it
    assert r["worst"]["value_nA"] == pytest.approx(25.0)
    vals["well_neg_0_amm_A"] = 12.5e-9                                         # factor 2
    assert not all(c["ok"] for c in bench.analyse_wells(vals, wells)["checks"])
    vals["well_neg_0_amm_A"] = -25e-9                                          # sign
    assert not all(c["ok"] for c in bench.analyse_wells(vals, wells)["checks"])
    del vals["well_neg_0_amm_A"]
    with pytest.raises(bench.BenchError):
        bench.analyse_wells(vals, wells)
    assert bench.analyse_wells({}, [])["worst"] is None                        # no such device


def test_analyse_wells_leaves_an_unreached_point_out():
    wells = [{"name": "XM12", "net": "OUTP"}]
    vals = {}
    for pt, a, b in zip(bench.POINTS, (1e-12, 2e-9, 8e-6), (1e-12, 2e-9, 1e-9)):
        vals.update({f"well_{pt}_0_dev_A": a, f"well_{pt}_0_amm_A": b})
    vals.update({"vod_pos_V": 0.8, "vod_neg_V": -0.55})
    why = bench.reached_points(vals, 0.8)
    assert why["zero"] is None and why["pos"] is None and "could not reach" in why["neg"]
    r = bench.analyse_wells(vals, wells, unreached=why)
    assert all(c["ok"] for c in r["checks"]) and len(r["checks"]) == 2
    assert r["worst"]["point"] == "pos" and r["worst"]["value_nA"] == pytest.approx(2.0)
    assert "could not reach" in next(x for x in r["table"] if x["point"] == "neg")["unreached"]


# ---- the judge's project check of the common-mode loop's phase margin ------------------------

def both():
    r = json.loads(CASE.read_text())
    out = {}
    for v in ("sch", "pex"):
        x = copy.deepcopy(r)
        x["view"] = v
        out[v] = x
    return out


def record(res, name):
    return next(c for c in res["conditions"] if c["name"] == name)


def cm_check(views):
    rep = judge.judge_cell(CELL, views, SPEC)
    return next(c for c in rep["checks"] if c["id"] == "cm_pm")


def test_cm_pm_met_on_base_case_and_named_as_the_projects():
    c = cm_check(both())
    assert c["status"] == "met" and c["limit"] == {"min": 45.0}
    assert "project check" in c["title"] and "not a row of the specification" in c["title"]
    # every condition and point judged
    assert len(c["views"]["sch"]["conditions"]) == 3 * len(PVT)


@pytest.mark.parametrize("name", PVT)
@pytest.mark.parametrize("point", ["zero", "pos", "neg"])
@pytest.mark.parametrize("value,ok", [(44.99, False), (45.0, True), (45.01, True)])
def test_cm_pm_single_item_just_past_the_limit(name, point, value, ok):
    v = both()
    record(v["pex"], name)["figures"][f"cm_{point}_pm_deg"] = value
    c = cm_check(v)
    assert (c["status"] == "met") is ok
    assert c["views"]["sch"]["status"] == "met"
    if not ok:
        w = c["views"]["pex"]["worst"]
        assert w["condition"] == f"{name} {point}" and w["value"] == value
        fails = [x for x in c["views"]["pex"]["conditions"] if x["verdict"] == "fail"]
        assert len(fails) == 1


@pytest.mark.parametrize("order", ["lowfirst", "highfirst"])
def test_cm_pm_worst_is_least_both_orders(order):
    v = both()
    a, b = ("tt_27C_1.8V", "ff_125C_1.98V") if order == "lowfirst" else ("ff_125C_1.98V", "tt_27C_1.8V")
    record(v["sch"], a)["figures"]["cm_pos_pm_deg"] = 50.0
    record(v["sch"], b)["figures"]["cm_neg_pm_deg"] = 47.0
    w = cm_check(v)["views"]["sch"]["worst"]
    assert w["condition"] == f"{b} neg" and w["value"] == 47.0


def test_cm_pm_null_with_reason_fails_and_is_worst():
    v = both()
    rec = record(v["sch"], "ss_m40C_1.62V")
    rec["figures"]["cm_pos_pm_deg"] = None
    rec.setdefault("unreached", {})["cm_pos_pm_deg"] = "loop gain at 1 Hz negative"
    c = cm_check(v)
    assert c["status"] == "unmet"
    w = c["views"]["sch"]["worst"]
    assert w["condition"] == "ss_m40C_1.62V pos" and w["value"] is None and "negative" in w["note"]


@pytest.mark.parametrize("garble", ["missing", "nan", "text", "null_without_reason"])
def test_cm_pm_garbled_input_fails(garble):
    v = both()
    f = record(v["sch"], "tt_27C_1.8V")["figures"]
    if garble == "missing":
        del f["cm_zero_pm_deg"]
    elif garble == "nan":
        f["cm_zero_pm_deg"] = float("nan")
    elif garble == "text":
        f["cm_zero_pm_deg"] = "60"
    else:
        f["cm_zero_pm_deg"] = None
        record(v["sch"], "tt_27C_1.8V").get("unreached", {}).pop("cm_zero_pm_deg", None)
    with pytest.raises(judge.JudgeInputError):
        judge.judge_cell(CELL, v, SPEC)


def test_datasheet_prints_the_cm_loop_and_says_the_well_current_is_absent():
    from capshare import report
    v = both()
    rep = judge.judge_cell(CELL, v, SPEC)
    text = report.datasheet(rep, SPEC)
    assert "## Common-mode loop (project figures)" in text
    assert "## Bulk junction (well) current" in text and "Absent: no device" in text


def _write_dat(path, cols):
    names = list(cols)
    rows = np.column_stack([cols[k] for k in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in r) for r in rows) + "\n")


def _step_case(tmp_path, t_end=None, recover=True):
    c = bench.CMSTEP
    t = np.linspace(0, c["UP_END"] if t_end is None else t_end, 30001)
    tau = 20e-9
    v = 0.9 + 0.005 * (t >= c["STEP_T"]) * (1 - np.exp(-np.maximum(t - c["STEP_T"], 0) / tau))
    for t0, rel, sgn in ((c["DN_T"], c["DN_REL"], -1), (c["UP_T"], c["UP_REL"], 1)):
        held = (t >= t0) & (t < rel)
        v = np.where(held, 0.9 + 0.005 + sgn * 0.8, v)
        after = t >= rel
        back = 0.905 + sgn * 0.8 * np.exp(-np.maximum(t - rel, 0) / (50e-9 if recover else 5e-6))
        v = np.where(after & (t < (c["UP_T"] if sgn < 0 else 1)), back, v)
    _write_dat(tmp_path / "cmstep_tran.dat", {"time": t, "voc1": v, "voc2": v, "vod1": 0 * t})
    f = np.logspace(0, 10, 501)
    h = 1.0 / (1 + 2j * np.pi * f * tau)
    _write_dat(tmp_path / "cmstep_ac.dat", {"frequency": f, "hr": h.real, "hi": h.imag})
    rel_dn, rel_up = c["DN_REL"], c["UP_REL"]
    vals = {"cmstep_done": 1.0, "cmstep_dn_ref2_V": 0.905, "cmstep_up_ref2_V": 0.905,
            "cmstep_dn_end2_V": 0.0, "cmstep_up_end2_V": 0.0,
            "cmstep_dn_last2_s": rel_dn + 50e-9 * math.log(0.8 / 0.005),
            "cmstep_up_last2_s": rel_up + 50e-9 * math.log(0.8 / 0.005)}
    return vals


def test_analyse_cmstep_on_known_responses(tmp_path):
    vals = _step_case(tmp_path)
    r = bench.analyse_cmstep(vals, tmp_path)
    f = r["figures"]
    assert f["cm_step_overshoot_pct"] == pytest.approx(0.0, abs=0.1)
    assert f["cm_step_recovery_s"] == pytest.approx(20e-9 * math.log(20), rel=0.02)     # 5 % band
    assert f["cm_pull_dn_recovery_s"] == pytest.approx(50e-9 * math.log(0.8 / 0.005), rel=0.01)
    assert all(c["ok"] for c in r["checks"]), [c for c in r["checks"] if not c["ok"]]


def test_analyse_cmstep_without_recovery_fails_its_check(tmp_path):
    vals = _step_case(tmp_path, recover=False)
    vals["cmstep_dn_end2_V"] = 0.3
    r = bench.analyse_cmstep(vals, tmp_path)
    assert r["figures"]["cm_pull_dn_recovery_s"] is None and "not back within" in r["unreached"]["cm_pull_dn_recovery_s"]
    assert not next(c for c in r["checks"] if c["figure"] == "cm_pull_dn_recovery_s")["ok"]


@pytest.mark.parametrize("damage", ["short", "missing", "nan"])
def test_analyse_cmstep_garbled_fails(tmp_path, damage):
    vals = _step_case(tmp_path, t_end=bench.CMSTEP["UP_END"] / 2 if damage == "short" else None)
    if damage == "missing":
        del vals["cmstep_up_last2_s"]
    if damage == "nan":
        vals["cmstep_dn_ref2_V"] = math.nan
    with pytest.raises((bench.BenchError, bench.ngspice.NgspiceError)):
        bench.analyse_cmstep(vals, tmp_path)


def test_step_recovery_at_the_band_edge():
    """Recovery times that differ across the band's discontinuity agree only when both
    overshoots lie within STEP_EDGE_PP of the band; just outside, they must still agree."""
    from capshare import bench as B
    edge = B.STEP_BAND_FRAC * 100
    a, b = 46e-9, 69e-9
    assert not B.compare_step("cm_step_recovery_s", "x", a, b)["ok"]
    assert B.compare_step("cm_step_recovery_s", "x", a, b,
                          band_edge=B.band_edge_case(edge - 0.003, edge + 0.004))["ok"]
    for o1, o2 in ((edge - 0.51, edge), (edge, edge + 0.51), (None, edge)):
        assert not B.band_edge_case(o1, o2) and not B.band_edge_case(o2, o1)
        assert not B.compare_step("cm_step_recovery_s", "x", a, b,
                                  band_edge=B.band_edge_case(o1, o2))["ok"]
    # close recovery times agree whatever the overshoots
    assert B.compare_step("cm_step_recovery_s", "x", 50e-9, 52e-9)["ok"]
