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
    # each damage and what the reader must make of it: raise (unreadable), a failed verdict
    # (the step re-decided from its counts), or an incomplete record kept incomplete
    cases = [
        (lambda d: d["steps"].pop("lvs"), "raise"),
        (lambda d: d["steps"]["drc_klayout"].update(errors=1), "fail"),
        (lambda d: d["steps"]["drc_magic"].update(errors=1), "fail"),
        (lambda d: d["steps"]["lvs"].update(properties=1), "fail"),
        (lambda d: d["steps"]["lvs"].update(properties=None), "fail"),
        (lambda d: d["steps"]["lvs"].update(port_order_match=False), "fail"),
        (lambda d: d["steps"]["layout_check"].update(devices_failed=1), "fail"),
        (lambda d: d["steps"]["pex"].pop("pass"), "raise"),
        (lambda d: d["steps"]["pex"].update(reduced_netlist="build/absent.pexr.spice"), "fail"),
        (lambda d: d["steps"]["lvs"].pop("final_result"), "raise"),
        (lambda d: d.update(complete=False), "incomplete"),
    ]
    for i, (mutate, expect) in enumerate(cases):
        d = json.loads(json.dumps(src))
        mutate(d)
        f = tmp_path / "m.json"
        f.write_text(json.dumps(d))
        if expect == "raise":
            with pytest.raises(SignoffError):
                read_signoff(f)
            continue
        v = read_signoff(f)
        if expect == "fail":
            assert v["pass"] is False and v["failed_steps"], i
        else:
            assert v["complete"] is False and v["pass"] is True, i


def test_no_tracked_file_holds_a_machine_path():
    """Paths and run ids in tracked files are relative to the project's root."""
    import re
    import subprocess
    files = subprocess.run(["git", "ls-files", "-z"], cwd=paths.ROOT, capture_output=True,
                           text=True, check=True).stdout.split("\0")
    pat = re.compile(r"(^|[^A-Za-z0-9_.$])/(work|tmp|root|home)/")
    hits = []
    for f in files:
        p = paths.ROOT / f
        if not f or not p.is_file() or f == ".gitignore":
            continue
        try:
            text = p.read_text()
        except UnicodeDecodeError:
            continue
        for i, line in enumerate(text.splitlines(), 1):
            if pat.search(line):
                hits.append(f"{f}:{i}")
    assert not hits, hits[:10]
