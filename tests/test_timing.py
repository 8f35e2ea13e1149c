"""The time table: the timed wrapper records a command's CPU (its descendants' included)
and exit code; the budget table adds up per cell and fails on a missing or garbled file."""
import json
import os
import subprocess
import sys

import pytest

from capshare import paths, timing

# a busy child limited by a count of iterations, never by a time
COUNT = 3_000_000
BUSY = f"s = 0\nfor i in range({COUNT}):\n    s += i\n"


def _env(tmp_path, run="test-run"):
    env = dict(os.environ, CAPSHARE_BUILD=str(tmp_path / "b"), CAPSHARE_RUN=run,
               PYTHONPATH=str(paths.ROOT))
    return env


def _timed_cli(tmp_path, stage, cell, code, run="test-run"):
    args = [sys.executable, "-m", "capshare", "timed", "--stage", stage]
    args += ["--cell", cell] if cell else []
    args += ["--", sys.executable, "-c", code]
    return subprocess.run(args, env=_env(tmp_path, run), cwd=paths.ROOT, capture_output=True, text=True)


def _records(tmp_path):
    return [json.loads(l) for l in (tmp_path / "b" / "timing.jsonl").read_text().splitlines()]


def test_timed_records_the_childs_cpu_and_exit_code(tmp_path):
    idle = _timed_cli(tmp_path, "idle", "c1", "pass")
    busy = _timed_cli(tmp_path, "busy", "c1", BUSY + "raise SystemExit(3)")
    grand = _timed_cli(tmp_path, "grandchild", None,
                       f"import subprocess, sys\nsubprocess.run([sys.executable, '-c', {BUSY!r}])")
    assert idle.returncode == 0 and busy.returncode == 3 and grand.returncode == 0, busy.stderr
    r_idle, r_busy, r_grand = _records(tmp_path)
    assert [r["stage"] for r in (r_idle, r_busy, r_grand)] == ["idle", "busy", "grandchild"]
    assert r_idle["cell"] == "c1" and r_grand["cell"] is None
    assert (r_idle["rc"], r_busy["rc"], r_grand["rc"]) == (0, 3, 0)
    assert all(r["run"] == "test-run" for r in (r_idle, r_busy, r_grand))
    # the busy loop's CPU is seen, in the child and in a grandchild the child waited for
    assert r_busy["cpu_s"] > r_idle["cpu_s"] and r_grand["cpu_s"] > r_idle["cpu_s"]
    for r in (r_idle, r_busy, r_grand):
        assert r["cpu_s"] == pytest.approx(r["user_s"] + r["sys_s"], abs=0.002)
        assert r["wall_s"] > 0 and r["maxrss_mb"] > 0


def test_timed_without_a_command_or_with_one_that_cannot_start(tmp_path, monkeypatch):
    monkeypatch.setenv("CAPSHARE_BUILD", str(tmp_path / "b"))
    assert timing.cli_timed(["--stage", "x"]) == 2
    assert timing.cli_timed(["--stage", "x", "--"]) == 2
    rc, rec = timing.timed("x", None, [str(tmp_path / "no-such-program")], out=tmp_path / "t.jsonl")
    assert rc == 127 and rec["rc"] == 127
    assert json.loads((tmp_path / "t.jsonl").read_text())["rc"] == 127


def test_run_id_is_the_environments_else_a_utc_stamp(monkeypatch):
    monkeypatch.setenv("CAPSHARE_RUN", "r-42")
    assert paths.run_stamp() == "r-42"
    monkeypatch.delenv("CAPSHARE_RUN")
    rid = paths.run_stamp()
    assert len(rid) == 16 and rid[8] == "T" and rid.endswith("Z")


def _rec(cell, stage, cpu, wall, rss, rc=0, run="r1"):
    return {"run": run, "stage": stage, "cell": cell, "rc": rc, "cpu_s": cpu, "wall_s": wall,
            "maxrss_mb": rss}


def _write(path, recs):
    path.write_text("".join(json.dumps(r) + "\n" for r in recs))


def test_budget_fails_on_a_missing_or_garbled_file(tmp_path, capsys):
    f = tmp_path / "timing.jsonl"
    assert timing.cli_budget(["--file", str(f)]) != 0
    assert "cannot make the time table" in capsys.readouterr().out
    good = json.dumps(_rec("c1", "judge", 1.0, 2.0, 10.0))
    for bad in ("", "{\n", good + "\n{\"run\": \"r1\"\n", good + "\n[1, 2]\n",
                json.dumps({**_rec("c1", "judge", 1.0, 2.0, 10.0), "cpu_s": "fast"}) + "\n",
                json.dumps({k: v for k, v in _rec("c1", "judge", 1, 2, 3).items() if k != "rc"}) + "\n"):
        f.write_text(bad)
        assert timing.cli_budget(["--file", str(f)]) != 0, bad
        out = capsys.readouterr().out
        assert out.startswith("budget: cannot make the time table"), out
    f.write_text(good + "\n")
    assert timing.cli_budget(["--file", str(f), "--run", "no-such-run"]) != 0
    assert "no record of run no-such-run" in capsys.readouterr().out


@pytest.mark.parametrize("reverse", [False, True])
def test_table_totals_per_cell_on_unequal_inputs_in_both_orders(reverse):
    recs = [_rec("big", "bench-sch", 100.0, 60.0, 900.0),
            _rec("big", "bench-pex", 300.0, 120.0, 2500.0, rc=1),
            _rec("small", "bench-sch", 2.0, 3.0, 40.0),
            _rec("small", "judge", 1.0, 1.5, 60.0),
            _rec(None, "sweep", 10.0, 5.0, 100.0)]
    t = timing.table(recs[::-1] if reverse else recs)
    assert t["big"]["total"]["cpu_s"] == 400.0 and t["big"]["total"]["wall_s"] == 180.0
    assert t["big"]["total"]["maxrss_mb"] == 2500.0 and t["big"]["total"]["failed"] == 1
    assert t["small"]["total"]["cpu_s"] == 3.0 and t["small"]["total"]["wall_s"] == 4.5
    assert t["small"]["total"]["maxrss_mb"] == 60.0 and t["small"]["total"]["failed"] == 0
    assert t[timing.ALL]["sweep"]["cpu_s"] == 10.0
    assert t[None]["total"]["cpu_s"] == 413.0 and t[None]["total"]["maxrss_mb"] == 2500.0
    assert t[None]["total"]["runs"] == 5
    lines = timing.format_table(t)
    tot = {l.split()[0]: l.split() for l in lines if " total " in l}
    assert tot["big"][2:5] == ["400.0", "180.0", "2500.0"]
    assert tot["small"][2:5] == ["3.0", "4.5", "60.0"]
    assert tot["all"][2:5] == ["413.0", "189.5", "2500.0"]
    # stages in the flow's order, whatever the order of the records
    big = [l.split()[1] for l in lines if l.startswith("big ")]
    assert big == ["bench-sch", "bench-pex", "total"]


def test_budget_prints_one_run_and_the_budget_lines_as_information(tmp_path):
    f = tmp_path / "timing.jsonl"
    _write(f, [_rec("c1", "bench-sch", 500.0, 100.0, 50.0, run="old"),
               _rec("c1", "bench-sch", 60.0, 30.0, 50.0), _rec("c1", "bench-pex", 1200.0, 300.0, 80.0),
               _rec("c2", "judge", 6.0, 7.0, 20.0)])
    b = tmp_path / "b"
    for view, cpu in (("sch", [10.0, 20.0]), ("pex", [50.0, 70.0])):
        (b / "c1" / "bench" / view).mkdir(parents=True)
        (b / "c1" / "bench" / view / "results.json").write_text(json.dumps(
            {"set": "ci", "conditions": [{"name": f"k{i}", "cpu_s": c, "convergence": {}}
                                         for i, c in enumerate(cpu)]}))
    (b / "c2" / "bench" / "sch").mkdir(parents=True)
    (b / "c2" / "bench" / "sch" / "results.json").write_text(json.dumps({"conditions": [{"name": "k0"}]}))
    lines = timing.budget(None, f, b)
    text = "\n".join(lines)
    assert "run r1 (3 timed command(s))" in lines[0]
    assert "500.0" not in text                                  # the older run is not summed in
    assert "not gates" in text
    a1 = next(l for l in lines if l.strip().startswith("c1 (a)"))
    assert "set ci: extracted 60.0 s/condition (2) vs schematic 15.0 s/condition (2): 4.00x" in a1
    assert "over budget" not in a1
    b1 = next(l for l in lines if l.strip().startswith("c1 (b)"))
    assert ": 21.0, CI budget at most 15 (over budget)" in b1
    a2 = next(l for l in lines if l.strip().startswith("c2 (a)"))
    assert "n/a (no cpu_s in results)" in a2
    b2 = next(l for l in lines if l.strip().startswith("c2 (b)"))
    assert ": 0.1, CI budget at most 15" in b2 and "over" not in b2
    assert "r1" in timing.budget("r1", f, b)[0] and "old" in timing.budget("old", f, b)[0]
    # views of different sets are not compared
    res = json.loads((b / "c1" / "bench" / "pex" / "results.json").read_text())
    (b / "c1" / "bench" / "pex" / "results.json").write_text(json.dumps(dict(res, set="study")))
    a1 = next(l for l in timing.budget(None, f, b) if l.strip().startswith("c1 (a)"))
    assert "n/a (the views' results are of different sets: schematic ci, extracted study)" in a1


def test_budget_cli_reads_the_build_folders_file(tmp_path):
    assert _timed_cli(tmp_path, "judge", "c1", "pass", run="cli-run").returncode == 0
    env = _env(tmp_path)
    r = subprocess.run([sys.executable, "-m", "capshare", "budget"], env=env, cwd=paths.ROOT,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "run cli-run" in r.stdout and "c1" in r.stdout and "judge" in r.stdout
    (tmp_path / "b" / "timing.jsonl").unlink()
    r = subprocess.run([sys.executable, "-m", "capshare", "budget"], env=env, cwd=paths.ROOT,
                       capture_output=True, text=True)
    assert r.returncode != 0 and "cannot make the time table" in r.stdout
