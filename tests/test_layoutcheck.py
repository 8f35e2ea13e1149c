"""Tests of the guard-ring layout check (capshare/layoutcheck.py, run under $PYTHON_EXE)
on the test cell of tests/cases/signoff_cell.tcl: the clean cell passes; MN2 without its
ring, with a gap cut in it, or with its ring tied to a wrong net fails on MN2 alone while
MN1 and MP1 pass; removed or garbled inputs fail."""
import json
import os
import sys
from pathlib import Path

import pytest

from capshare import layoutcheck as lc

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import signoff_cells as cells  # noqa: E402

TOP = cells.TOP


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    root = tmp_path_factory.mktemp("lc_cells")
    cache = {}

    def get(fault):
        if fault not in cache:
            cache[fault] = cells.build(fault, root / fault)
        return cache[fault]
    return get


def _by_kind(r):
    return sorted((d["kind"], d["pass"]) for d in r["devices"])


def test_clean_cell_passes(gds, tmp_path):
    r = lc.run(gds("none"), TOP, tmp_path / "lc.json", schematic=cells.SPICE)
    assert r["pass"] is True
    assert r["devices_checked"] == 3 and r["devices_failed"] == 0
    assert _by_kind(r) == [("nfet", True), ("nfet", True), ("pfet", True)]
    assert r["body_nets"] == {"nfet": ["VSS"], "pfet": ["VDD"]}
    assert r["shields"]["checked"] is False
    assert r["shields"]["note"] == lc.SHIELD_NOTE_NONE


@pytest.mark.parametrize("fault,top,why", [
    ("noring", TOP, "no closed tap ring"),
    ("ringgap", TOP, "no closed tap ring"),
    ("ringnet", TOP, "hold not the device's own body net"),
])
def test_one_ring_fault_fails_that_device_only(gds, tmp_path, fault, top, why):
    r = lc.run(gds(fault), top, tmp_path / "lc.json", schematic=cells.SPICE)
    assert r["pass"] is False
    assert r["devices_checked"] == 3 and r["devices_failed"] == 1
    assert _by_kind(r) == [("nfet", False), ("nfet", True), ("pfet", True)]
    bad = [d for d in r["devices"] if not d["pass"]][0]
    assert why in bad["reason"]
    # the failing device is MN2, centred at x = 3 um
    assert bad["bbox_um"][0] > 2.0


@pytest.mark.parametrize("fault,why", [
    ("ringkind", "device needs p+"),
    ("ringwell", "is not in the device's n-well"),
])
def test_ring_of_the_wrong_kind_or_well_fails_that_device_only(gds, tmp_path, fault, why):
    r = lc.run(gds(fault), TOP, tmp_path / "lc.json", schematic=cells.SPICE)
    assert r["pass"] is False and r["devices_checked"] == 3 and r["devices_failed"] == 1
    bad = [d for d in r["devices"] if not d["pass"]][0]
    assert why in bad["reason"], bad["reason"]
    assert bad["kind"] == ("nfet" if fault == "ringkind" else "pfet")


def test_ring_tied_to_another_devices_body_fails(gds, tmp_path):
    """The schematic gives MN2 its own body net EN; its ring, on VSS (MN1's body, a body net
    of the same kind), is then not its own: MN2 alone fails."""
    sch = tmp_path / "mn2_body_en.spice"
    lines = []
    for line in cells.SPICE.read_text().splitlines():
        f = line.split()
        if f and f[0].upper() == "XMN2":
            f[4] = "EN"
            line = " ".join(f)
        lines.append(line)
    sch.write_text("\n".join(lines) + "\n")
    assert "EN" in lc.body_nets_from_schematic(sch, TOP)["nfet"]
    r = lc.run(gds("none"), TOP, tmp_path / "lc.json", schematic=sch)
    assert r["pass"] is False and r["devices_failed"] == 1
    bad = [d for d in r["devices"] if not d["pass"]][0]
    assert bad["body_net"] == ["EN"] and "own body net" in bad["reason"]
    good = [d for d in r["devices"] if d["pass"]]
    assert sorted(d["kind"] for d in good) == ["nfet", "pfet"]


def test_device_matching_no_schematic_gate_fails(gds, tmp_path):
    sch = tmp_path / "no_en.spice"
    sch.write_text(cells.SPICE.read_text().replace(" EN ", " IN "))
    r = lc.run(gds("none"), TOP, tmp_path / "lc.json", schematic=sch)
    assert r["pass"] is False
    bad = [d for d in r["devices"] if not d["pass"]]
    assert len(bad) == 1 and "own body net is unknown" in bad[0]["reason"]


def test_pfet_ring_on_wrong_body_net_fails(gds, tmp_path):
    """Body nets swapped: every ring is then on a wrong net, every device fails."""
    r = lc.run(gds("none"), TOP, tmp_path / "lc.json",
               body_nets={"nfet": ["VDD"], "pfet": ["VSS"]})
    assert r["pass"] is False and r["devices_failed"] == 3


def test_only_pfet_body_wrong(gds, tmp_path):
    r = lc.run(gds("none"), TOP, tmp_path / "lc.json",
               body_nets={"nfet": ["VSS"], "pfet": ["VSS"]})
    assert r["pass"] is False
    assert _by_kind(r) == [("nfet", True), ("nfet", True), ("pfet", False)]


def test_clock_nets_make_the_unbuilt_shield_check_fail(gds, tmp_path):
    r = lc.run(gds("none"), TOP, tmp_path / "lc.json", schematic=cells.SPICE,
               clock_nets=["PHI1"])
    assert r["pass"] is False and r["shields"]["pass"] is False


def test_missing_gds_fails(tmp_path):
    with pytest.raises(lc.LayoutCheckError):
        lc.run(tmp_path / "missing.gds", TOP, tmp_path / "lc.json")


def test_garbled_gds_fails(tmp_path):
    g = tmp_path / "g.gds"
    g.write_bytes(b"not a gds file at all" * 10)
    with pytest.raises(lc.LayoutCheckError):
        lc.run(g, TOP, tmp_path / "lc.json")


def test_wrong_top_cell_fails(gds, tmp_path):
    with pytest.raises(lc.LayoutCheckError):
        lc.run(gds("none"), "no_such_cell", tmp_path / "lc.json")


def test_layout_without_mos_fails(tmp_path):
    """A GDS with a tap ring and no MOS device is undecided: it fails."""
    py = os.environ["PYTHON_EXE"]
    g = tmp_path / "nomos.gds"
    import subprocess
    subprocess.run([py, "-c", (
        "import klayout.db as db\n"
        "ly=db.Layout(); ly.dbu=0.001; c=ly.create_cell('nomos')\n"
        "l=ly.layer(68,20); c.shapes(l).insert(db.Box(0,0,1000,1000))\n"
        f"ly.write(r'{g}')\n")], check=True)
    r = lc.run(g, "nomos", tmp_path / "lc.json")
    assert r["pass"] is False and r["reason"] == "no MOS device found"


def test_python_exe_missing_or_without_klayout_fails(gds, tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(lc.LayoutCheckError):
        lc.run(gds("none"), TOP, tmp_path / "a.json")
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "no_python"))
    with pytest.raises(lc.LayoutCheckError):
        lc.run(gds("none"), TOP, tmp_path / "b.json")
    # the venv's own interpreter has no klayout.db
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    with pytest.raises(lc.LayoutCheckError):
        lc.run(gds("none"), TOP, tmp_path / "c.json")


def test_garbled_json_fails(gds, tmp_path, monkeypatch):
    """A checker that writes a truncated JSON is read as a failure."""
    fake = tmp_path / "fakepy"
    fake.write_text("#!/bin/sh\n"
                    "while [ $# -gt 0 ]; do if [ \"$1\" = --out ]; then out=$2; fi; shift; done\n"
                    "printf '{\"pass\": true, \"devi' > \"$out\"\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(fake))
    with pytest.raises(lc.LayoutCheckError):
        lc.run(gds("none"), TOP, tmp_path / "x.json")
    fake.write_text("#!/bin/sh\n"
                    "while [ $# -gt 0 ]; do if [ \"$1\" = --out ]; then out=$2; fi; shift; done\n"
                    "printf '{\"pass\": true}' > \"$out\"\nexit 0\n")
    with pytest.raises(lc.LayoutCheckError):           # no devices, no completion mark
        lc.run(gds("none"), TOP, tmp_path / "y.json")


def test_body_nets_from_schematic(tmp_path):
    assert lc.body_nets_from_schematic(cells.SPICE, TOP) == {"nfet": ["VSS"], "pfet": ["VDD"]}
    e = tmp_path / "e.spice"
    e.write_text(".subckt signoff_cell A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(lc.LayoutCheckError):
        lc.body_nets_from_schematic(e, TOP)
