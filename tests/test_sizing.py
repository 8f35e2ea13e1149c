"""Sizing: design/sizing.yaml is what capshare/size.py makes of design/choices.yaml and the
project's own tt sweep, and the sized OTA's simulated operating point (tt, 27 C, 1.8 V,
the bench's 10 uA IBIAS, both inputs at the table's input common mode, VCM at 0.9 V)
matches the table's drain current and gm/ID for every non-dummy device.

Tolerance 15% on current and on gm/ID: the tables are swept at W = 5 um, nf = 1, VSB = 0,
while the circuit's devices have narrower fingers, source-body voltages (input pair,
pmos cascodes) and the output common mode that the CMFB loop sets; at tt 27 C 1.8 V the
largest deviation simulated was 7.4% (cascode branch currents). A factor of two in any
device's width moves its current or gm/ID far past 15%.
"""
import copy

import pytest
import yaml

from capshare import netlist, ngspice, paths, size, sweep

CELL = "ota_cmfb_gatepair"


@pytest.fixture(scope="module")
def tt_table(tmp_path_factory):
    out = tmp_path_factory.mktemp("gmid")
    sweep.run_corner("tt", out)
    return sweep.load("tt", out)


@pytest.fixture(scope="module")
def table():
    return size.load_sizing(paths.SIZING)


@pytest.fixture(scope="module")
def op(table, tmp_path_factory):
    return size.simulate_op(CELL, table, tmp_path_factory.mktemp("op"))


def test_sizing_table_is_generated_from_choices(tt_table, table):
    fresh = size.size_all(size.load_yaml(paths.CHOICES), tt_table)
    got = table["cells"][CELL]["devices"]
    want = fresh["cells"][CELL]["devices"]
    assert list(got) == list(want)
    for dn in want:
        for k in ("model", "d", "g", "s", "b", "l", "w", "nf", "m", "group"):
            assert got[dn][k] == want[dn][k], (dn, k)
    assert table["cells"][CELL]["ports"] == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS"]


def test_operating_point_matches_table(table, op):
    devs = table["cells"][CELL]["devices"]
    assert size.check_op(devs, op) == []
    assert abs(op["_nodes"]["outp"] - op["_nodes"]["outn"]) < 1e-3
    assert sum("gm_id" in d for d in devs.values()) == len([k for k in op if k != "_nodes"])


def test_width_doubled_in_a_copy_fails(table, tmp_path):
    for dn in ("M3", "M10"):
        bad = copy.deepcopy(table)
        bad["cells"][CELL]["devices"][dn]["w"] *= 2
        meas = size.simulate_op(CELL, bad, tmp_path / dn)
        miss = size.check_op(table["cells"][CELL]["devices"], meas)
        assert any(m.startswith(dn + ":") for m in miss), (dn, miss)


def _one(dn, id_uA, gm_id):
    return {dn: {"id_uA": id_uA, "gm_id": gm_id}}


def test_check_op_just_past_tolerance_each_side_and_term():
    devs = {"MA": {"id_uA": 100.0, "gm_id": 10.0}, "MB": {"id_uA": 10.0, "gm_id": 20.0},
            "MD": {"w": 1.0}}
    ok = {**_one("MA", 100.0, 10.0), **_one("MB", 10.0, 20.0)}
    assert size.check_op(devs, ok) == []
    for f_id, f_g, passes in ((1.149, 1, True), (1.151, 1, False), (0.851, 1, True), (0.849, 1, False),
                              (1, 1.149, True), (1, 1.151, False), (1, 0.851, True), (1, 0.849, False)):
        meas = {**ok, **_one("MB", 10.0 * f_id, 20.0 * f_g)}   # one device off, the other right
        miss = size.check_op(devs, meas)
        assert (miss == []) == passes, (f_id, f_g, miss)
        if not passes:
            assert len(miss) == 1 and miss[0].startswith("MB:")


def test_check_op_missing_or_nan_measurement_fails():
    devs = {"MA": {"id_uA": 100.0, "gm_id": 10.0}}
    assert size.check_op(devs, {}) != []
    assert size.check_op(devs, _one("MA", float("nan"), 10.0)) != []


def test_garbled_or_missing_table_fails(tmp_path, table):
    with pytest.raises(size.SizingError):
        size.load_sizing(tmp_path / "absent.yaml")
    (tmp_path / "g.yaml").write_text("cells: {ota: [1, 2\n")
    with pytest.raises(size.SizingError):
        size.load_sizing(tmp_path / "g.yaml")
    (tmp_path / "e.yaml").write_text("")
    with pytest.raises(size.SizingError):
        size.load_sizing(tmp_path / "e.yaml")
    for key, val in (("w", None), ("w", -1.0), ("nf", 2.5), ("model", "nokit_nfet"), ("l", "x")):
        bad = copy.deepcopy(table)
        if val is None:
            del bad["cells"][CELL]["devices"]["M1"][key]
        else:
            bad["cells"][CELL]["devices"]["M1"][key] = val
        p = tmp_path / f"bad_{key}.yaml"
        p.write_text(yaml.safe_dump(bad))
        with pytest.raises(size.SizingError):
            size.load_sizing(p)
    bad = copy.deepcopy(table)
    del bad["cells"][CELL]["operating"]
    with pytest.raises(size.SizingError):
        size.op_deck(CELL, bad)


def test_truncated_simulator_output_fails(table, tmp_path, monkeypatch):
    real = ngspice.run

    def cut(deck, run_dir, name="deck", **kw):
        out = real(deck, run_dir, name, **kw)
        return "\n".join(l for l in out.splitlines() if not l.startswith("CAPSHARE M19."))
    monkeypatch.setattr(ngspice, "run", cut)
    with pytest.raises(ngspice.NgspiceError, match="M19"):
        size.simulate_op(CELL, table, tmp_path)


def test_mirror_rule(tt_table):
    ch = size.load_yaml(paths.CHOICES)
    size.size_all(ch, tt_table)
    bad = copy.deepcopy(ch)
    bad["cells"][CELL]["devices"]["M5"]["l"] = 1.0       # M5 mirrors M19 (gate CMR, source VDD)
    with pytest.raises(size.SizingError, match="mirror"):
        size.size_all(bad, tt_table)
    bad = copy.deepcopy(ch)
    bad["cells"][CELL]["devices"]["M10"]["gm_id"] = 14    # M10 mirrors MB0 (gate IBIAS)
    with pytest.raises(size.SizingError, match="mirror"):
        size.size_all(bad, tt_table)


def test_sizing_limits(tt_table):
    ch = size.load_yaml(paths.CHOICES)
    look = size.Lookup(tt_table)
    d = dict(ch["cells"][CELL]["devices"]["M12"])
    with pytest.raises(size.SizingError, match="finger"):
        size.size_device("M12", {**d, "nf": 8}, look)
    with pytest.raises(size.SizingError, match="not in the sweep"):
        size.size_device("M12", {**d, "l": 0.6}, look)
    with pytest.raises(size.SizingError, match="outside"):
        size.size_device("M12", {**d, "gm_id": 40}, look)
    with pytest.raises(size.SizingError, match="VDS"):
        size.size_device("M12", {**d, "vds": 1.5}, look)
    out = size.size_device("M12", d, look)
    wf = out["w"] / out["nf"]
    assert wf >= size.WF_MIN and abs(round(wf / size.GRID) * size.GRID - wf) < 1e-9


def test_width_scales_with_current(tt_table):
    ch = size.load_yaml(paths.CHOICES)
    look = size.Lookup(tt_table)
    d = dict(ch["cells"][CELL]["devices"]["M1"])
    w1 = size.size_device("M1", d, look)["w"]
    w2 = size.size_device("M1", {**d, "id_uA": 2 * d["id_uA"]}, look)["w"]
    assert abs(w2 / w1 - 2) < 0.01


def test_netlist_subckt(table):
    text = netlist.subckt(CELL, table)
    lines = text.splitlines()
    assert lines[1] == f".subckt {CELL} VDD VSS INP INN OUTP OUTN VCM IBIAS"
    devs = table["cells"][CELL]["devices"]
    xl = [l for l in lines if l.startswith("X")]
    assert len(xl) == len(devs)
    m1 = next(l for l in xl if l.startswith("XM1 "))
    d = devs["M1"]
    assert m1.startswith(f"XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8 L={d['l']:g} W={d['w']:g} nf={d['nf']}")
    assert m1.endswith(f"mult={d['m']} m={d['m']}")
    with pytest.raises(size.SizingError):
        netlist.subckt("nokit_cell", table)
