"""The time taken by each stage, recorded every run and printed as a table.

`python -m capshare timed --stage NAME [--cell C] -- CMD ARGS...` runs CMD and appends one
JSON line to $CAPSHARE_BUILD/timing.jsonl: the stage, the cell, the command's exit code,
its wall seconds, its CPU seconds (user + system of the command and of every descendant it
waited for: the difference of resource.getrusage(RUSAGE_CHILDREN) around the run), its peak
resident set (ru_maxrss of the largest such descendant; Linux counts the forked copy of the
wrapper before exec too, so the figure is never below the wrapper's own size, 13 MB for
`false` when this was written) and the run id ($CAPSHARE_RUN when set, else a UTC stamp). It
returns the command's exit code.

`python -m capshare budget [--run ID]` prints, for one run (default: the last run in the
file), a table of CPU seconds, wall seconds and peak RSS per cell and stage, with a total
per cell and overall, and then per cell two budget lines:
  (a) CPU per condition of the extracted-view benches against the schematic view's (from
      the `cpu_s` of each condition in build/<cell>/bench/<view>/results.json), budget at
      most 4x;
  (b) CPU minutes of the cell's stages in the run, budget at most 15 for CI.
The budget lines are information only and never fail anything: the project's gates count
runs and steps, never seconds. `budget` exits non-zero only when the timing file is
missing or garbled, or holds no record of the run asked for.
"""
from __future__ import annotations

import argparse
import datetime as _dt
import json
import resource
import subprocess
import sys
import time
from pathlib import Path

from . import paths

# the stages in the order a CI run makes them; any other stage is printed after these
STAGES = ["sweep", "size", "schematic", "bench-sch", "layout+signoff", "bench-pex", "pexcheck",
          "judge", "faults", "tests"]
ALL = "(all cells)"            # the row label of stages that are not one cell's (sweep, tests)
PEX_OVER_SCH_MAX = 4.0         # budget (a): extracted-view CPU per condition / schematic view's
CI_CPU_MIN_MAX = 15.0          # budget (b): CPU minutes per cell in CI


class TimingError(RuntimeError):
    pass


def timing_file() -> Path:
    return paths.BUILD / "timing.jsonl"


def _cpu(ru) -> float:
    return ru.ru_utime + ru.ru_stime


def timed(stage: str, cell: str | None, cmd: list[str], out: Path | None = None) -> tuple[int, dict]:
    """Run cmd, append its record to `out` (default: the build folder's timing.jsonl) and
    return (exit code, record). A command that cannot be started exits 127; one killed by a
    signal N exits 128 + N, as a shell reports it."""
    out = Path(out or timing_file())
    start = _dt.datetime.now(_dt.timezone.utc)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    try:
        rc = subprocess.run(cmd).returncode
    except OSError as exc:
        print(f"timed: cannot run {cmd[0]}: {exc}", file=sys.stderr)
        rc = 127
    wall = time.monotonic() - t0
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if rc < 0:
        rc = 128 - rc
    rec = {"run": paths.run_stamp(), "stage": stage, "cell": cell, "rc": rc,
           "cpu_s": round(_cpu(after) - _cpu(before), 3),
           "user_s": round(after.ru_utime - before.ru_utime, 3),
           "sys_s": round(after.ru_stime - before.ru_stime, 3),
           "wall_s": round(wall, 3),
           "maxrss_mb": round(after.ru_maxrss / 1024.0, 1),      # Linux reports kilobytes
           "start": start.strftime("%Y-%m-%dT%H:%M:%SZ"), "cmd": cmd}
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("a") as fh:
        fh.write(json.dumps(rec) + "\n")
    return rc, rec


def load(path: Path | None = None) -> list[dict]:
    """Every record of the timing file; a missing file, a line that is not a JSON object
    or a record without its keys raises TimingError."""
    path = Path(path or timing_file())
    if not path.is_file():
        raise TimingError(f"no timing file {path}: no stage was run through `python -m capshare timed`")
    recs = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            r = json.loads(line)
        except json.JSONDecodeError as exc:
            raise TimingError(f"garbled timing file {path}, line {n}: {exc}") from exc
        if not isinstance(r, dict):
            raise TimingError(f"garbled timing file {path}, line {n}: not a record")
        for k, typ in (("run", str), ("stage", str), ("rc", int), ("cpu_s", (int, float)),
                       ("wall_s", (int, float)), ("maxrss_mb", (int, float))):
            if not isinstance(r.get(k), typ) or isinstance(r.get(k), bool):
                raise TimingError(f"garbled timing file {path}, line {n}: no valid '{k}'")
        if r.get("cell") is not None and not isinstance(r["cell"], str):
            raise TimingError(f"garbled timing file {path}, line {n}: no valid 'cell'")
        recs.append(r)
    if not recs:
        raise TimingError(f"timing file {path} holds no record")
    return recs


def _stage_key(stage: str):
    return (STAGES.index(stage), "") if stage in STAGES else (len(STAGES), stage)


def table(recs: list[dict]) -> dict:
    """Sum the records of one run per cell and stage: {cell: {stage: {cpu_s, wall_s,
    maxrss_mb, runs, failed}}}, with each cell's 'total' and the overall 'total' under the
    key None. CPU and wall seconds add up; the peak RSS is the greatest of the records."""
    cells: dict = {}
    for r in recs:
        c = r.get("cell") or ALL
        for key in ((c, r["stage"]), (c, "total"), (None, "total")):
            row = cells.setdefault(key[0], {}).setdefault(
                key[1], {"cpu_s": 0.0, "wall_s": 0.0, "maxrss_mb": 0.0, "runs": 0, "failed": 0})
            row["cpu_s"] += r["cpu_s"]
            row["wall_s"] += r["wall_s"]
            row["maxrss_mb"] = max(row["maxrss_mb"], r["maxrss_mb"])
            row["runs"] += 1
            row["failed"] += r["rc"] != 0
    return cells


def format_table(cells: dict) -> list[str]:
    w = max([len(ALL)] + [len(c) for c in cells if c]) + 2
    head = f"{'cell':<{w}}{'stage':<16}{'CPU s':>10}{'wall s':>10}{'peak RSS MB':>13}  runs"
    lines = [head, "-" * len(head)]

    def row(c, s, v):
        fail = f", {v['failed']} failed" if v["failed"] else ""
        return f"{c:<{w}}{s:<16}{v['cpu_s']:>10.1f}{v['wall_s']:>10.1f}{v['maxrss_mb']:>13.1f}  {v['runs']}{fail}"

    order = sorted((c for c in cells if c is not None), key=lambda c: (c == ALL, c))
    for c in order:
        for s in sorted((s for s in cells[c] if s != "total"), key=_stage_key):
            lines.append(row(c, s, cells[c][s]))
        lines.append(row(c, "total", cells[c]["total"]))
    lines.append(row("all", "total", cells[None]["total"]))
    return lines


def bench_cpu(results: Path) -> tuple[float | None, int, str, str | None]:
    """(mean CPU seconds per condition, number of conditions, why not, bench set) of one
    view's bench results; the mean is None when a condition lacks 'cpu_s'."""
    if not results.is_file():
        return None, 0, f"n/a (no results file {paths.rel(results)})", None
    try:
        res = json.loads(results.read_text())
        conds = [c for c in res["conditions"] if isinstance(c, dict)]
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as exc:
        return None, 0, f"n/a (garbled results file {paths.rel(results)}: {exc})", None
    cpu = [c.get("cpu_s") for c in conds]
    if not conds or not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in cpu):
        return None, len(conds), "n/a (no cpu_s in results)", res.get("set")
    return sum(cpu) / len(cpu), len(cpu), "", res.get("set")



def budget_lines(cells: dict, build: Path | None = None) -> list[str]:
    build = Path(build or paths.BUILD)
    out = ["Budgets (information only, not gates: the project's gates count runs and steps, never seconds):"]
    for c in sorted(k for k in cells if k not in (None, ALL)):
        sch, nsch, why_s, set_s = bench_cpu(build / c / "bench" / "sch" / "results.json")
        pex, npex, why_p, set_p = bench_cpu(build / c / "bench" / "pex" / "results.json")
        if sch is None or pex is None:
            a = why_s or why_p
        elif set_s != set_p:
            a = f"n/a (the views' results are of different sets: schematic {set_s}, extracted {set_p})"
        elif sch <= 0:
            a = f"n/a (schematic view CPU per condition is {sch:g} s)"
        else:
            ratio = pex / sch
            a = (f"set {set_s}: extracted {pex:.1f} s/condition ({npex}) vs schematic {sch:.1f} s/condition ({nsch}): "
                 f"{ratio:.2f}x, budget at most {PEX_OVER_SCH_MAX:g}x"
                 + ("" if ratio <= PEX_OVER_SCH_MAX else " (over budget)"))
        out.append(f"  {c} (a) bench CPU per condition, extracted vs schematic: {a}")
        mins = cells[c]["total"]["cpu_s"] / 60.0
        if set_s == "study" or set_p == "study":
            out.append(f"  {c} (b) CPU minutes of the cell's stages in this run: {mins:.1f} (a study run: "
                       f"the CI budget of {CI_CPU_MIN_MAX:g} does not apply)")
        else:
            out.append(f"  {c} (b) CPU minutes of the cell's stages in this run: {mins:.1f}, CI budget at most "
                       f"{CI_CPU_MIN_MAX:g}" + ("" if mins <= CI_CPU_MIN_MAX else " (over budget)"))
    return out


def budget(run: str | None = None, path: Path | None = None, build: Path | None = None) -> list[str]:
    recs = load(path)
    run = run or recs[-1]["run"]
    mine = [r for r in recs if r["run"] == run]
    if not mine:
        raise TimingError(f"timing file {path or timing_file()} holds no record of run {run}")
    cells = table(mine)
    return ([f"==== Time per stage, run {run} ({len(mine)} timed command(s)) ===="]
            + format_table(cells) + budget_lines(cells, build))


def cli_timed(argv) -> int:
    if "--" not in argv:
        print("usage: python -m capshare timed --stage NAME [--cell C] -- CMD ARGS...", file=sys.stderr)
        return 2
    i = argv.index("--")
    ap = argparse.ArgumentParser(prog="python -m capshare timed")
    ap.add_argument("--stage", required=True)
    ap.add_argument("--cell")
    a = ap.parse_args(argv[:i])
    cmd = argv[i + 1:]
    if not cmd:
        print("timed: no command after --", file=sys.stderr)
        return 2
    try:
        rc, _ = timed(a.stage, a.cell, cmd)
    except OSError as exc:
        print(f"timed: cannot record the stage {a.stage}: {exc}", file=sys.stderr)
        return 1
    return rc


def cli_budget(argv) -> int:
    ap = argparse.ArgumentParser(prog="python -m capshare budget")
    ap.add_argument("--run", help="the run id (default: the last run in the timing file)")
    ap.add_argument("--file", type=Path, help="the timing file (default: $CAPSHARE_BUILD/timing.jsonl)")
    a = ap.parse_args(argv)
    try:
        lines = budget(a.run, a.file)
    except (TimingError, OSError) as exc:
        print(f"budget: cannot make the time table: {exc}")
        return 1
    print("\n".join(lines))
    return 0

