"""The OTA benches: one run of the ci set on the schematic netlist available (module-scoped),
each figure against its independent figure, and runs that must fail (a control script that
stops early, a wrong kit name)."""
import math
import os

import numpy as np
import pytest

from capshare import bench, ngspice, paths

CELL = "ota_cmfb_gatepair"


@pytest.fixture(scope="module")
def ci_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("bench_ci")
    netlist = bench.default_netlist(CELL, "sch")
    res = bench.run_bench(CELL, "sch", "ci", netlist, jobs=int(os.environ.get("CAPSHARE_JOBS", "2")), out_root=out)
    print(bench.summary(res))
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
    assert len(set(ci_run["netlist"]["sha256"])) > 1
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
    assert bench.compare("idd_uA", 300.0, 303.0)["ok"]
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


def test_truncated_control_script_fails(tmp_path):
    subs, op, spec, _ = _subs(tmp_path)
    deck = bench.corner_deck(subs)
    cut = deck.index("* --- servo off")
    deck = deck[:cut] + "quit\n.endc\n.end\n"
    out = ngspice.run(deck, tmp_path, "short", timeout=300)
    vals = ngspice.read_values(out)
    with pytest.raises((ngspice.NgspiceError, bench.BenchError)):
        bench.analyse_corner(vals, tmp_path, 0.8, op["vocm_V"])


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


def test_monte_carlo_split_draws_the_same_samples(ci_run, tmp_path):
    # Samples 2..3 analysed alone (samples 0..1 drawn but not analysed) must equal the
    # same samples of the ci run, however that run split its samples over processes.
    spec = bench.load_spec()
    op = bench.load_operating(CELL)
    _, mc = bench.conditions_for("ci", spec)
    chunk = bench.run_mc_chunk(CELL, mc, 2, 4, bench.default_netlist(CELL, "sch"), op, spec, tmp_path)
    assert chunk["ok"], chunk.get("error")
    ref = {s["index"]: s for s in ci_run["monte_carlo"]["samples"]}
    assert [s["index"] for s in chunk["samples"]] == [2, 3]
    for s in chunk["samples"]:
        assert s["vid0_V"] == ref[s["index"]]["vid0_V"]
        assert s["figures"]["vocm_V"] == ref[s["index"]]["figures"]["vocm_V"]
