"""netgen's 1 % size tolerance on the real cell, each side of it: the layout drawn with the
tail device M3's finger width or gate length one drawing-grid step inside the tolerance,
above and below the table's value, must pass LVS (the planted faults lvs_*_past_tolerance
and lvs_*_below_tolerance put it one step past, where LVS must fail on a property error).
Each case edits the layout generator in a copy of the project and runs the layout and
LVS there."""
import json
import os
import subprocess
import sys

import pytest

from capshare import faults, paths

CELL = "ota_cmfb_gatepair"
ANCHOR = "    set tab [cs::read_table $::env(CAPSHARE_SIZING) $cell]\n"
# the grid value one step inside the tolerance: above (the largest x with
# (x - X) / mean(x, X) <= 1 %) and below (the smallest such x under X)
INSIDE = {"above": "int(floor(${v} * 1.0100503))", "below": "int(ceil(${v} * 0.9900498))"}


def _run(copy, args):
    env = dict(os.environ, PYTHONPATH=str(copy), CAPSHARE_BUILD=str(copy / "build"),
               CAPSHARE_SPEC_MD=str(paths.SPEC_MD))
    return subprocess.run([sys.executable] + args, cwd=copy, env=env, capture_output=True,
                          text=True, timeout=900)


@pytest.mark.parametrize("key", ["WF", "L"])
@pytest.mark.parametrize("side", ["above", "below"])
def test_one_grid_step_inside_the_tolerance_passes(tmp_path, key, side):
    copy = faults.make_copy(tmp_path / "copy")
    gen = copy / "layout" / f"{CELL}.tcl"
    text = gen.read_text()
    assert ANCHOR in text
    expr = INSIDE[side].replace("${v}", "$v")
    text = text.replace(ANCHOR, ANCHOR + f"    set v [dict get $tab devices M3 {key}]\n"
                        f"    dict set tab devices M3 {key} [expr {{{expr}}}]\n"
                        f"    puts \"CAPSHARE test M3 {key} $v -> [dict get $tab devices M3 {key}]\"\n")
    gen.write_text(text)
    r = _run(copy, ["-c", f"from capshare import faults; faults.netlists({CELL!r})"])
    assert r.returncode == 0, r.stdout + r.stderr
    r = _run(copy, ["-m", "capshare", "layout", "--cell", CELL])
    assert r.returncode == 0, r.stdout + r.stderr
    log = (copy / "build" / CELL / f"{CELL}.layout.log").read_text()
    line = next(l for l in log.splitlines() if l.startswith(f"CAPSHARE test M3 {key}"))
    old, new = (int(x) for x in line.split()[-3::2])
    assert new != old and abs(new - old) / ((new + old) / 2) <= 0.01, line
    assert abs(new - old) / ((new + old) / 2) > 0.01 - 1.0 / min(new, old), "not the nearest step inside"
    r = _run(copy, ["-m", "capshare", "signoff", "--cell", CELL, "--steps", "lvs"])
    lvs = json.loads((copy / "build" / CELL / "signoff.json").read_text())["steps"]["lvs"]
    assert lvs["pass"] is True and lvs["properties"] == 0, lvs.get("failed_terms") or lvs.get("error")
