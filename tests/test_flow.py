"""What the CI flow (`make ci-flow`, run by `make test` before the tests) left in build/<cell>/:
the sign-off of the real cell, its netlists, and the verdict reader's own failure cases."""
import json
import shutil

import pytest

from capshare import paths, spec as specmod
from capshare.signoff import SignoffError, read_signoff, subckt_ports

BUILT = [c for c, d in specmod.load()["cells"].items() if d.get("built")]
TABLE_PORTS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCM", "IBIAS"]


@pytest.mark.parametrize("cell", BUILT)
def test_signoff_of_the_cell_is_complete_and_clean(cell):
    v = read_signoff(paths.cell_build(cell) / "signoff.json")
    assert v["complete"] and v["pass"], v["failed_steps"]
    s = v["steps"]
    assert s["drc_magic"]["style"] == "drc(full)" and s["drc_magic"]["errors"] == 0
    assert s["drc_klayout"]["errors"] == 0
    assert s["lvs"]["final_result"].startswith("Circuits match uniquely")
    assert s["lvs"]["properties"] == 0 and s["lvs"]["port_order_match"] is True
    assert s["layout_check"]["devices_checked"] > 0 and s["layout_check"]["devices_failed"] == 0
    assert any("density and fill" in x for x in v["not_checked"])


@pytest.mark.parametrize("cell", BUILT)
@pytest.mark.parametrize("kind", ["sch.spice", "lvs.spice", "pex.spice", "pexr.spice", "spice"])
def test_netlists_keep_the_port_order(cell, kind):
    assert subckt_ports(paths.cell_build(cell) / f"{cell}.{kind}", cell) == TABLE_PORTS


@pytest.mark.parametrize("cell", BUILT)
def test_extracted_netlists_have_parasitics(cell):
    for kind, least in (("pex", 1000), ("pexr", 100)):
        txt = (paths.cell_build(cell) / f"{cell}.{kind}.spice").read_text().lower()
        assert sum(1 for l in txt.splitlines() if l.startswith("r")) > least, kind
        assert sum(1 for l in txt.splitlines() if l.startswith("c")) > 100, kind


@pytest.mark.parametrize("cell", BUILT)
def test_signoff_reader_fails_on_missing_garbled_or_partial(cell, tmp_path):
    B = paths.cell_build(cell)
    with pytest.raises(SignoffError):
        read_signoff(tmp_path / "none.json")
    src = json.loads((B / "signoff.json").read_text())
    bad = tmp_path / "garbled.json"
    bad.write_text((B / "signoff.json").read_text()[:200])
    with pytest.raises(SignoffError):
        read_signoff(bad)
    for mutate in (lambda d: d["steps"].pop("lvs"),
                   lambda d: d["steps"]["drc_klayout"].update(errors=1),
                   lambda d: d["steps"]["drc_magic"].update(errors=1),
                   lambda d: d["steps"]["lvs"].update(properties=1),
                   lambda d: d["steps"]["lvs"].update(port_order_match=False),
                   lambda d: d["steps"]["layout_check"].update(devices_failed=1),
                   lambda d: d["steps"]["pex"].pop("pass"),
                   lambda d: d["steps"]["pex"].update(reduced_netlist="build/absent.pexr.spice"),
                   lambda d: d.update(complete=False)):
        d = json.loads(json.dumps(src))
        mutate(d)
        f = tmp_path / "m.json"
        f.write_text(json.dumps(d))
        v = None
        try:
            v = read_signoff(f)
        except SignoffError:
            continue
        assert not (v["complete"] and v["pass"]), "a damaged signoff.json read as clean"
