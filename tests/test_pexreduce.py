"""The reduced extracted netlist (capshare/pexreduce.py) and its check against the full one
(capshare/pexcheck.py): the reduction on small netlists whose answer is known by hand, and
a planted reduction that shorts real resistors, which the check must fail."""
import json

import pytest

from capshare import bench, paths, pexcheck, pexreduce, spec as specmod

DEV = "X0 D G S B sky130_fd_pr__nfet_01v8 w=1 l=0.5\n"


def _net(body: str, ports: str = "A B") -> str:
    return f"* test\n.subckt t {ports}\n{body}.ends\n"


def _reduce(body, ports="A B", **kw):
    text, counts = pexreduce.reduce(_net(body, ports), **kw)
    p = pexreduce.parse(text)
    res = {tuple(sorted((a, b))): v for a, b, v in p["resistors"]}
    caps = {tuple(sorted((a, b))): v for a, b, v in p["capacitors"]}
    return p, res, caps, counts


def test_small_resistors_are_shorted_and_ports_keep_their_names():
    p, res, caps, counts = _reduce("R0 A n1 5\nR1 n1 B 100\nC0 n1 0 1f\n", r_short=10, tau=0)
    assert res == {("A", "B"): 100.0}
    assert caps == {("0", "A"): pytest.approx(1e-15)}
    assert counts["resistors_full"] == 2 and counts["resistors"] == 1


def test_a_resistor_just_below_and_just_above_the_threshold():
    _, res, _, _ = _reduce("R0 A n1 9.99\nR1 n1 B 100\nC0 n1 0 1f\n", r_short=10, tau=0)
    assert res == {("A", "B"): 100.0}
    _, res, _, _ = _reduce("R0 A n1 10.01\nR1 n1 B 100\nC0 n1 0 1f\n", r_short=10, tau=0)
    assert res == {("A", "n1"): 10.01, ("B", "n1"): 100.0}


def test_star_mesh_is_exact_at_dc_and_keeps_the_capacitance():
    # n1 joins A, B and C through 100, 200 and 400 ohm; its 1 fF goes to ground
    body = "R0 A n1 100\nR1 n1 B 200\nR2 n1 C 400\nC0 n1 0 1f\n"
    _, res, caps, counts = _reduce(body, ports="A B C", r_short=1, tau=1e-12)
    ga, gb, gc = 1 / 100, 1 / 200, 1 / 400
    g = ga + gb + gc
    assert res[("A", "B")] == pytest.approx(g / (ga * gb))
    assert res[("A", "C")] == pytest.approx(g / (ga * gc))
    assert res[("B", "C")] == pytest.approx(g / (gb * gc))
    assert sum(caps.values()) == pytest.approx(1e-15)
    assert caps[("0", "A")] == pytest.approx(1e-15 * ga / g)
    assert counts["nodes_eliminated"] == 1


def test_slow_nodes_and_device_terminals_stay():
    # RC of n1: 1 pF over 1/100 S = 100 ps, above the 1 ps limit: n1 stays
    _, res, _, _ = _reduce("R0 A n1 100\nR1 n1 B 100\nC0 n1 0 1p\n", tau=1e-12, r_short=1)
    assert ("A", "n1") in res
    # a device terminal is never eliminated
    p, res, _, _ = _reduce("R0 A D 100\nR1 D B 100\n" + DEV, tau=1e-12, r_short=1)
    assert ("A", "D") in res and p["devices"][0][1] == "D"


def test_device_nodes_are_renamed_to_the_shorted_node():
    p, _, _, _ = _reduce("R0 A D 1\n" + DEV, r_short=10)
    assert p["devices"][0][1] == "A"


def test_ports_shorted_together_or_garbled_lines_fail():
    with pytest.raises(pexreduce.ReduceError):
        pexreduce.reduce(_net("R0 A B 1\n"), r_short=10)
    with pytest.raises(pexreduce.ReduceError):
        pexreduce.reduce(_net("R0 A B 1x\n"))
    with pytest.raises(pexreduce.ReduceError):
        pexreduce.reduce(_net("L0 A B 1n\n"))
    with pytest.raises(pexreduce.ReduceError):
        pexreduce.reduce("R0 A B 1\n")
    with pytest.raises(pexreduce.ReduceError):
        pexreduce.reduce(_net("R0 A B 0\n"))


# ---- the comparison's bounds, each side of each --------------------------------------------

FIGS = {"gain_db": 70.0, "pm_deg": 71.0, "vocm_pos_V": 0.65, "vocm_neg_V": 0.65, "vocm_V": 0.65,
        "idd0_uA": 250.0, "idd_pos_uA": 249.0, "idd_neg_uA": 249.0, "idd_uA": 250.0}


@pytest.mark.parametrize("fig", list(pexcheck.BOUNDS))
@pytest.mark.parametrize("sign", [1, -1])
def test_compare_just_inside_and_just_past_each_bound(fig, sign):
    kind, bound = pexcheck.BOUNDS[fig]
    for factor, ok in ((0.98, True), (1.02, False)):
        red = dict(FIGS)
        step = bound * factor * (FIGS[fig] if kind == "rel" else 1.0)
        red[fig] = FIGS[fig] + sign * step
        rows = {r["figure"]: r for r in pexcheck.compare(red, FIGS)}
        assert rows[fig]["ok"] is ok, (fig, sign, factor, rows[fig])
        assert all(r["ok"] for f, r in rows.items() if f != fig)


def test_compare_fails_on_a_missing_figure():
    red = dict(FIGS, vocm_V=None)
    rows = {r["figure"]: r for r in pexcheck.compare(red, FIGS)}
    assert rows["vocm_V"]["ok"] is False and "missing" in rows["vocm_V"]["note"]
    rows = {r["figure"]: r for r in pexcheck.compare(FIGS, {k: v for k, v in FIGS.items() if k != "pm_deg"})}
    assert rows["pm_deg"]["ok"] is False


# ---- on the real cell: this run's check, and a planted reduction that must fail ------------

BUILT = [c for c, d in specmod.load()["cells"].items() if d.get("built")]


def _pexcheck(cell):
    f = paths.cell_build(cell) / "pexcheck.json"
    assert f.is_file(), f"{paths.rel(f)} missing: make pexcheck did not run"
    return json.loads(f.read_text())


@pytest.mark.parametrize("cell", BUILT)
def test_this_runs_reduction_passed_its_check(cell):
    r = _pexcheck(cell)
    assert r.get("pass") is True, r.get("error") or [x for x in r["figures"] if not x["ok"]]
    assert {x["figure"] for x in r["figures"]} == set(pexcheck.BOUNDS)
    red = r["reduction"]
    assert red["resistors"] < red["resistors_full"]


def _compare_with_full(cell, netlist, tmp_path, run_id):
    """The nominal condition's bench on `netlist`, compared with this run's full extraction
    (pexcheck.compare's rows)."""
    ref = _pexcheck(cell)
    full = {x["figure"]: x["full"] for x in ref["figures"]}
    spec = bench.load_spec()
    name = pexcheck.nominal_name(spec)
    conds, _ = bench.conditions_for("ci", spec)
    cond = next(c for c in conds if c["name"] == name)
    rec = bench.run_condition(cell, "pex", cond, netlist, bench.load_operating(cell), spec, tmp_path / "run",
                              run_id)
    assert rec["ok"], rec.get("error")
    return pexcheck.compare(rec["figures"], full)


# A listed miss (it stays in, runs, and does not fail CI; reports/findings.yaml lists it, so
# the list of unmet figures prints it): on ota_cmfb_divider, shorting every resistor below
# 1 kohm, or every parasitic resistor at all (10 kohm and 1 Mohm tried on 2026-12-18: no
# resistor left), moves no figure past its bound (gain 0.08 dB, current 0.91 % from the full
# extraction). The reduction that drops the parasitic capacitors (next test) is caught.
R_SHORT_MISSES = {"ota_cmfb_divider": "pexcheck-r-short-ota_cmfb_divider"}


@pytest.mark.parametrize("cell", BUILT)
def test_a_reduction_that_shorts_real_resistors_fails_the_check(cell, tmp_path):
    """Shorting every resistor below 1 kohm (contacts, vias and the wiring of the signal
    paths, not only the supply mesh) must move a figure past its bound; on a cell of
    R_SHORT_MISSES the miss must still hold and stand on the list (reports/findings.yaml),
    so that a change that makes it caught takes it off the list."""
    bad = tmp_path / f"{cell}.bad.spice"
    counts = pexreduce.write_reduced(paths.cell_build(cell) / f"{cell}.pex.spice", bad, r_short=1000.0)
    assert counts["resistors"] < counts["resistors_full"] / 10
    rows = _compare_with_full(cell, bad, tmp_path, "test/pex/bad-reduction/0")
    if cell in R_SHORT_MISSES:
        import yaml
        listed = {it["id"] for it in yaml.safe_load((paths.ROOT / "reports" / "findings.yaml").read_text())}
        assert R_SHORT_MISSES[cell] in listed, "the miss is not on the list (reports/findings.yaml)"
        assert all(x["ok"] for x in rows), "now caught: take the miss off reports/findings.yaml"
        return
    assert not all(x["ok"] for x in rows), rows


@pytest.mark.parametrize("cell", BUILT)
def test_a_reduction_that_drops_the_parasitic_capacitors_fails_the_check(cell, tmp_path):
    """The cell's own reduced netlist with every parasitic capacitor left out must move a
    figure past its bound (the phase margin: on ota_cmfb_divider 80.8 deg against 76.7 deg
    of the full extraction, 2026-12-18)."""
    red = paths.cell_build(cell) / f"{cell}.pexr.spice"
    lines = red.read_text().splitlines(True)
    bad = tmp_path / f"{cell}.noC.spice"
    bad.write_text("".join(l for l in lines if l[:1] not in "Cc"))
    assert sum(1 for l in lines if l[:1] in "Cc") > 100
    rows = _compare_with_full(cell, bad, tmp_path, "test/pex/no-capacitors/0")
    assert not all(x["ok"] for x in rows), rows


# ---- when CI may reuse the study's comparison: the same full extraction ----------------------

FULL = """.subckt t A B
X0 A G B B sky130_fd_pr__nfet_01v8 w=1 l=0.5
R0 A n1 12.5
R1 n1 B 30
C0 A B 1.23456f
C1 n1 0 0.58476f
.ends
"""


def test_fingerprint_ignores_order_names_and_last_digit(tmp_path):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(FULL)
    # Magic's next run: capacitors in another order, renamed, one value's last digit moved
    b.write_text(FULL.replace("C0 A B 1.23456f\nC1 n1 0 0.58476f",
                              "C0 n1 0 0.58477f\nC1 B A 1.23456f"))
    assert pexcheck.same_extraction(pexcheck.fingerprint(a), pexcheck.fingerprint(b))


@pytest.mark.parametrize("old,new", [("C1 n1 0 0.58476f", "C1 n1 0 0.5854f"),      # +0.1 %
                                     ("R1 n1 B 30", "R1 n1 B 30.1"),
                                     ("w=1 l=0.5", "w=1.01 l=0.5"),
                                     ("C1 n1 0 0.58476f\n", "")])
def test_fingerprint_sees_a_changed_extraction(tmp_path, old, new):
    a, b = tmp_path / "a.spice", tmp_path / "b.spice"
    a.write_text(FULL)
    b.write_text(FULL.replace(old, new))
    assert not pexcheck.same_extraction(pexcheck.fingerprint(a), pexcheck.fingerprint(b))
    assert not pexcheck.same_extraction(None, pexcheck.fingerprint(b))


def test_each_cells_reduction_threshold_from_the_table(tmp_path):
    """ota_cmfb_gatepair shorts below 1 ohm (its table says so), a cell without the field
    takes the default; a garbled field fails."""
    import yaml
    from capshare import paths, pexreduce, signoff
    assert signoff.reduction_r_short("ota_cmfb_gatepair") == 1.0
    assert signoff.reduction_r_short("ota_cmfb_bulk") == pexreduce.R_SHORT_OHM == 10.0
    data = yaml.safe_load(paths.SIZING.read_text())
    for bad in ({"r_short_ohm": 0}, {"r_short_ohm": "x"}, {"r_short_ohm": True}, [1.0]):
        data["cells"]["ota_cmfb_bulk"]["extraction"] = bad
        p = tmp_path / "sizing.yaml"
        p.write_text(yaml.safe_dump(data))
        with pytest.raises(signoff.SignoffError):
            signoff.reduction_r_short("ota_cmfb_bulk", p)
