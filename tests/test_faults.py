"""Planted faults: every built fault of the specification's table is a patch applied to a
copy of the project; its gate must pass on the unpatched copy and fail on the patched one."""
import json

import pytest

from capshare import faults, paths, spec as specmod

TABLE = specmod.load()
BUILT = [k for k, v in TABLE["faults"].items() if v.get("built")]


def test_every_patch_says_it_is_a_deliberate_test_bug():
    patches = sorted(faults.FAULT_DIR.glob("*.patch"))
    assert patches, "no planted faults"
    for p in patches:
        head = "\n".join(p.read_text().splitlines()[:5]).lower()
        assert "deliberate test bug" in head, p.name


def test_every_patch_belongs_to_a_fault_of_the_table():
    for p in faults.FAULT_DIR.glob("*.patch"):
        fid = p.name.split(".")[0]
        assert fid in TABLE["faults"] and TABLE["faults"][fid]["built"], p.name
        parts = p.name.split(".")
        if len(parts) == 3:
            sides = {faults.GATE_SIDE[g] for g in TABLE["faults"][fid]["gate"]}
            assert parts[1] in sides, p.name


def test_patch_without_the_header_is_refused(tmp_path):
    src = tmp_path / "src"
    src.mkdir()
    (src / "a.txt").write_text("one\n")
    p = tmp_path / "x.patch"
    p.write_text("--- a/a.txt\n+++ b/a.txt\n@@ -1 +1 @@\n-one\n+two\n")
    with pytest.raises(faults.FaultError):
        faults.apply_patch(src, p)


def test_patch_that_does_not_apply_fails(tmp_path):
    src = tmp_path / "src"
    src.mkdir()
    (src / "a.txt").write_text("three\n")
    p = tmp_path / "x.patch"
    p.write_text("deliberate test bug: a test of the runner\n--- a/a.txt\n+++ b/a.txt\n@@ -1 +1 @@\n-one\n+two\n")
    with pytest.raises(faults.FaultError):
        faults.apply_patch(src, p)
    with pytest.raises(faults.FaultError):
        faults.apply_patch(src, tmp_path / "missing.patch")


def test_unknown_gate_fails():
    with pytest.raises(faults.FaultError):
        faults._gate_cmds("no_such_gate")


def test_copy_holds_sources_not_build_output(tmp_path):
    d = faults.make_copy(tmp_path / "c")
    assert (d / "spec" / "specification.yaml").is_file()
    assert not (d / "build").exists()


@pytest.fixture(scope="module")
def baseline():
    return {}


@pytest.mark.parametrize("fid", BUILT)
def test_fault_is_caught(fid, baseline, tmp_path_factory):
    work = paths.BUILD / "faults"
    work.mkdir(parents=True, exist_ok=True)
    res = faults.run_fault(fid, work, baseline)
    (work / f"{fid}.json").write_text(json.dumps(res, indent=1))
    assert res["caught"], json.dumps(res, indent=1)[:3000]
