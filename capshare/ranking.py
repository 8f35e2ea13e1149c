"""The report that ranks the OTA variants: `python -m capshare ranking`.

Reads each OTA variant's datasheet (reports/<cell>.json, written by the judge, capshare/judge.py)
and writes reports/ranking.md, reports/ranking-vocm.png and reports/ranking.json:
  - one table with each variant's rows side by side: per row and view (schematic, extracted)
    the worst figure, its condition, margin and run, as the datasheet gives them; then the
    common-mode loop's figures (from the datasheet's cm_loop: the least phase margin and the
    least loop gain at the lowest frequency, over every condition and servo point), the
    current, the area and the largest bulk junction current (the bulk-driven variant (c));
  - a plot of the output common mode against Vod, each variant at its worst condition of the
    output common-mode row (extracted solid, schematic dashed), from the datasheet's
    output_cm row (Vod = +-0.8 V) and its cm_vod0 check (Vod = 0), the figures that
    capshare/plots.py reads from the bench results for the per-cell picture;
  - the ranking, by the rule in RULE_TEXT; equal keys are a tie and are said so;
  - the unmet binding rows with the best figure reached, the same lines the list of unmet
    figures (capshare/unmet.py) prints for the datasheets.
An OTA variant of the specification's table that is not built is listed as not built and not
ranked. A built variant's datasheet missing, garbled, or lacking a section the report needs
fails the step; so does a datasheet from another invocation when --run is given (`make study`
gives its own), and datasheets judged on different bench sets. On failure the step removes
the report's earlier files, so that no report stands that this invocation did not make.

ranking.json records the sha256 of every datasheet it was made from; the list of unmet
figures lists the report as missing when it is not made, and as out of date when a datasheet
changed after it.
"""
from __future__ import annotations

import argparse
import hashlib
import json
import math
import sys
from pathlib import Path

from . import paths, spec as specmod
from .judge import least
from .report import _lim, _v
from .unmet import UnmetError

VIEWS = ("sch", "pex")
VIEW_TITLE = {"sch": "schematic", "pex": "extracted"}
RANK_VIEW = "pex"            # the ranking's terms are read after extraction
CM_ROW = "output_cm"
CURRENT_ROW = "supply_current"
AREA_ROW = "area"
CM_VOD0_CHECK = "cm_vod0"
CM_PM_CHECK = "cm_pm"
WELL_VARIANT = "c"           # the bulk-driven CMFB: its sense wells sit on the outputs
OUTPUTS = ("ranking.md", "ranking-vocm.png", "ranking.json")

RULE_TEXT = (
    "The variants are ranked by three terms, each read from the extracted (R+C) view of the "
    "datasheet, the next term deciding only where the earlier ones are equal: "
    "(1) the count of binding rows met after extraction (the extracted view's verdict; more is "
    "better); (2) the worst margin of the output common-mode row after extraction (the least "
    "signed margin over corners and Monte Carlo samples; greater is better; a figure not "
    "reached is worse than any margin); (3) the current, the worst (greatest) figure of the "
    "OTA plus CMFB current row after extraction (less is better; a figure not reached is worse "
    "than any current). Figures are compared as the datasheets record them, without rounding. "
    "Variants equal in all three terms share a rank and are said to be tied.")


class RankingError(RuntimeError):
    """The ranking cannot be made (a datasheet missing, garbled or lacking a section)."""


# --------------------------------------------------------------------------- inputs

def sha256_of(path: Path) -> str | None:
    path = Path(path)
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.is_file() else None


def variants(spec: dict) -> list[dict]:
    """The OTA variants of the specification's table (Requirements item 1), by letter."""
    out = []
    for cell, d in spec["cells"].items():
        if d.get("item") != 1:
            continue
        v = specmod._variant_of(d.get("title", ""))
        if v is None:
            raise RankingError(f"the table's OTA cell {cell} names no CMFB variant in its title")
        out.append({"cell": cell, "variant": v, "title": d.get("title", cell), "built": bool(d.get("built"))})
    if not out:
        raise RankingError("the specification's table names no OTA variant (item 1)")
    return sorted(out, key=lambda x: x["variant"])


def load_datasheet(path: Path, cell: str) -> dict:
    path = Path(path)
    if not path.is_file():
        raise RankingError(f"{cell}: datasheet {paths.rel(path)} is missing (the judge of `make study` writes it)")
    try:
        rep = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as exc:
        raise RankingError(f"{cell}: datasheet {paths.rel(path)} is garbled: {exc}") from exc
    if not isinstance(rep, dict):
        raise RankingError(f"{cell}: datasheet {paths.rel(path)} is garbled: not a record")
    if rep.get("cell") != cell:
        raise RankingError(f"{cell}: datasheet {paths.rel(path)} is of cell {rep.get('cell')!r}")
    return rep


def _num(x, where: str) -> float | None:
    """A figure: a finite number, or None (not reached); anything else is garbled."""
    if x is None:
        return None
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise RankingError(f"{where}: not a finite number: {x!r}")
    return float(x)


def _section(d, key: str, kind, where: str):
    v = d.get(key) if isinstance(d, dict) else None
    if not isinstance(v, kind):
        raise RankingError(f"{where}: the datasheet lacks its '{key}' section")
    return v


def _worst(rv: dict, where: str) -> dict | None:
    """A row view's worst condition (value, condition, margin, run), or None when not run."""
    st = rv.get("status") if isinstance(rv, dict) else None
    if st not in ("met", "unmet", "not run"):
        raise RankingError(f"{where}: no verdict")
    if st == "not run":
        return None
    w = _section(rv, "worst", dict, where)
    for k in ("condition", "value", "margin", "run_id"):
        if k not in w:
            raise RankingError(f"{where}: its worst condition has no '{k}'")
    return {"status": st, "condition": w["condition"], "run_id": w["run_id"],
            "value": _num(w["value"], f"{where} value"), "margin": _num(w["margin"], f"{where} margin")}


def cm_loop_figures(conds: list, where: str) -> dict:
    """The least phase margin and the least loop gain (at the lowest frequency) of one view's
    common-mode loop, over every condition and servo point, each with where it is; a point
    with no figure (null) is the worst."""
    if not isinstance(conds, list) or not conds:
        raise RankingError(f"{where}: the common-mode loop has no condition")
    pm, gain = [], []
    for c in conds:
        pts = _section(c, "points", dict, where)
        if not pts:
            raise RankingError(f"{where}: condition {c.get('name')} has no servo point")
        for pt, x in pts.items():
            key = f"{c.get('name')} {pt}"
            if not isinstance(x, dict) or "pm_deg" not in x or "gain_db" not in x:
                raise RankingError(f"{where}: {key} lacks the phase margin or the loop gain")
            pm.append((key, _num(x["pm_deg"], f"{where} {key} pm_deg")))
            gain.append((key, _num(x["gain_db"], f"{where} {key} gain_db")))
    (pk, pv), (gk, gv) = least(pm), least(gain)
    return {"pm_deg": pv, "pm_at": pk, "gain_db": gv, "gain_at": gk, "points": len(pm)}


def vocm_curve(rep: dict, view: str, where: str) -> dict | None:
    """The output common mode at Vod = -vod, 0, +vod at the output common-mode row's worst
    condition of a view: the row's two terms there and the cm_vod0 check's figure there."""
    row = next((r for r in rep["rows"] if isinstance(r, dict) and r.get("id") == CM_ROW), None)
    rv = ((row or {}).get("views") or {}).get(view)
    w = _worst(rv, f"{where} {CM_ROW} {view}") if rv is not None else None
    if w is None:
        return None
    cond = next((c for c in rv.get("conditions") or [] if c.get("name") == w["condition"]), None)
    if cond is None or not isinstance(cond.get("terms"), dict):
        raise RankingError(f"{where}: {CM_ROW} {view} has no terms at its worst condition {w['condition']}")
    chk = next((c for c in rep.get("checks") or [] if isinstance(c, dict) and c.get("id") == CM_VOD0_CHECK), None)
    cv = ((chk or {}).get("views") or {}).get(view) or {}
    c0 = next((c for c in cv.get("conditions") or [] if c.get("name") == w["condition"]), None)
    if c0 is None:
        raise RankingError(f"{where}: the {CM_VOD0_CHECK} check has no {view} figure at {w['condition']}")
    return {"condition": w["condition"],
            "neg": _num(cond["terms"].get("vocm_neg_V"), f"{where} vocm_neg_V"),
            "zero": _num(c0.get("value"), f"{where} {CM_VOD0_CHECK}"),
            "pos": _num(cond["terms"].get("vocm_pos_V"), f"{where} vocm_pos_V")}


def read_variant(rep: dict, var: dict, spec: dict) -> dict:
    """What the report takes from one built variant's datasheet."""
    cell = var["cell"]
    where = f"{cell} datasheet"
    views = _section(rep, "views", dict, where)
    sets, stamps = set(), set()
    for v in VIEWS:
        vv = views.get(v)
        if not isinstance(vv, dict) or vv.get("status") != "run":
            raise RankingError(f"{where}: the {VIEW_TITLE[v]} view was not run")
        sets.add(vv.get("set"))
        stamps.add(vv.get("stamp"))
    rows_list = _section(rep, "rows", list, where)
    rows = {}
    for r in rows_list:
        if not isinstance(r, dict) or "id" not in r or "status" not in r:
            raise RankingError(f"{where}: a garbled row: {r!r:.200}")
        rows[r["id"]] = r
    table_rows = [r for r in spec["rows"] if cell in r["applies_to"]]
    for r in table_rows:
        if r["id"] not in rows:
            raise RankingError(f"{where}: lacks the row {r['id']} of the specification's table")
    out_rows = {}
    for r in table_rows:
        d = rows[r["id"]]
        if d["status"] == "not built":
            out_rows[r["id"]] = {"status": "not built"}
            continue
        if r["id"] == AREA_ROW:
            w = d.get("worst")
            out_rows[r["id"]] = {"status": d["status"], "reason": d.get("reason"),
                                 "layout": None if not isinstance(w, dict) else
                                 {"status": d["status"], "condition": w.get("condition"), "run_id": w.get("run_id"),
                                  "value": _num(w.get("value"), f"{where} area"),
                                  "margin": _num(w.get("margin"), f"{where} area margin")}}
            continue
        rv = _section(d, "views", dict, f"{where} row {r['id']}")
        out_rows[r["id"]] = {"status": d["status"],
                             **{v: _worst(rv.get(v), f"{where} row {r['id']} {v}") for v in VIEWS},
                             **{f"{v}_reason": (rv.get(v) or {}).get("reason") for v in VIEWS}}
    binding = [r["id"] for r in table_rows if r["kind"] == "binding"]
    met = sum(1 for b in binding if (out_rows[b].get(RANK_VIEW) or {}).get("status") == "met")
    for need in (CM_ROW, CURRENT_ROW):
        if need not in out_rows or out_rows[need]["status"] == "not built":
            raise RankingError(f"{where}: the {need} row, a term of the ranking, is not built")
    cm_w, cur_w = out_rows[CM_ROW][RANK_VIEW], out_rows[CURRENT_ROW][RANK_VIEW]
    cm_loop = _section(rep, "cm_loop", dict, where)
    loop = {v: cm_loop_figures(cm_loop.get(v), f"{where} cm_loop {v}") for v in VIEWS}
    # the datasheet's own check of the loop's phase margin holds the same least figure
    chk = next((c for c in rep.get("checks") or [] if isinstance(c, dict) and c.get("id") == CM_PM_CHECK), None)
    for v in VIEWS:
        w = (((chk or {}).get("views") or {}).get(v) or {}).get("worst")
        if isinstance(w, dict) and "value" in w:
            a, b = _num(w["value"], f"{where} {CM_PM_CHECK}"), loop[v]["pm_deg"]
            if (a is None) != (b is None) or (a is not None and abs(a - b) > 1e-9 * max(1.0, abs(a))):
                raise RankingError(f"{where}: the common-mode loop's least phase margin ({b}) and the "
                                   f"{CM_PM_CHECK} check's worst ({a}) disagree in the {VIEW_TITLE[v]} view")
    wells = rep.get("wells")
    well = {}
    if var["variant"] == WELL_VARIANT:
        if not isinstance(wells, dict):
            raise RankingError(f"{where}: lacks its 'wells' section (the bulk junction current of variant "
                               f"({WELL_VARIANT}))")
        for v in VIEWS:
            w = wells.get(v)
            g = w.get("largest") if isinstance(w, dict) else None
            if not isinstance(g, dict) or w.get("absent"):
                raise RankingError(f"{where}: no largest bulk junction current in the {VIEW_TITLE[v]} view")
            well[v] = {"value_nA": _num(g.get("value_nA"), f"{where} wells {v}"),
                       "condition": g.get("condition"), "device": g.get("device"), "point": g.get("point")}
    elif isinstance(wells, dict):
        for v in VIEWS:
            w = wells.get(v)
            if isinstance(w, dict) and isinstance(w.get("largest"), dict):
                g = w["largest"]
                well[v] = {"value_nA": _num(g.get("value_nA"), f"{where} wells {v}"),
                           "condition": g.get("condition"), "device": g.get("device"), "point": g.get("point")}
            elif isinstance(w, dict) and w.get("absent"):
                well[v] = {"absent": w.get("reason") or "absent"}
    return {**var, "set": "/".join(sorted(str(s) for s in sets)), "stamps": sorted(str(s) for s in stamps),
            "rows": out_rows, "binding": binding, "met": met,
            "cm_margin": None if cm_w is None else cm_w["margin"],
            "current": None if cur_w is None else cur_w["value"],
            "cm_loop": loop, "wells": well,
            "curves": {v: vocm_curve(rep, v, where) for v in VIEWS}}


# --------------------------------------------------------------------------- the rule

TERMS = ("count of binding rows met after extraction", "output common-mode row's worst margin after extraction",
         "current after extraction")


def rank_key(s: dict) -> tuple:
    """Smaller sorts first (better): more rows met, greater margin, less current."""
    m = s["cm_margin"]
    c = s["current"]
    return (-s["met"], -(m if m is not None else -math.inf), c if c is not None else math.inf)


def rank(summaries: list[dict]) -> list[dict]:
    """The built variants in rank order: each with its rank (tied variants share one), whether
    it is tied with the one above, and the term that put it below the one above."""
    order = sorted(summaries, key=lambda s: (rank_key(s), s["cell"]))
    out = []
    for i, s in enumerate(order):
        if i == 0:
            out.append({"rank": 1, "tied": False, "decided_by": None, **s})
            continue
        prev, ka, kb = out[-1], rank_key(order[i - 1]), rank_key(s)
        if ka == kb:
            out.append({"rank": prev["rank"], "tied": True, "decided_by": None, **s})
        else:
            term = next(t for t, a, b in zip(TERMS, ka, kb) if a != b)
            out.append({"rank": i + 1, "tied": False, "decided_by": term, **s})
    return out


# --------------------------------------------------------------------------- text

def _m(x) -> str:
    return "n/a" if x is None else f"{x:+.4g}"


def _md(*cells) -> str:
    return "| " + " | ".join(str(c).replace("|", "\\|") for c in cells) + " |"


def _wcell(w, unit, reason=None) -> str:
    if w is None:
        return "not run" + (f" ({reason})" if reason else "")
    return (f"{w['status']}: {_v(w['value'])} {unit} at {w['condition']}, margin {_m(w['margin'])}, "
            f"run `{w['run_id']}`")


def _unmet_lines(built: list[dict], spec: dict, reports_dir: Path) -> list[str]:
    """The unmet binding rows of every built variant, as the list of unmet figures prints them
    for the datasheets (capshare/unmet.py)."""
    from . import unmet
    out = []
    for var in built:
        rep = unmet._load_json(reports_dir / f"{var['cell']}.json")
        label = f"reports/{var['cell']}.json, set {unmet._set_of(rep)}"
        for r in spec["rows"]:
            if var["cell"] not in r["applies_to"] or r["kind"] == "stretch":
                continue
            line = unmet.describe_miss(r, unmet.row_status(rep, r["id"]), label)
            if line:
                out.append(" ".join((f"UNMET {var['cell']} [{label}] {line}"
                                     + unmet.attempts_note(reports_dir, var["cell"], r["id"])).split()))
    return out


def render(all_vars: list[dict], ranked: list[dict], spec: dict, unmet_lines: list[str], plot_name: str,
           run: str | None = None) -> str:
    by = {s["cell"]: s for s in ranked}
    cols = [f"{v['cell']} ({v['variant']})" for v in all_vars]
    made = (f"made in the study's invocation {run}, whose judges wrote every datasheet read here"
            if run else "made by `make ranking` alone; each datasheet's invocation is listed below")
    L = ["# Ranking of the OTA variants", "",
         f"Written by `python -m capshare ranking` from the variants' datasheets (reports/<cell>.json, "
         f"written by the judge), {made}; every figure below is a datasheet's own. The "
         "specification asks for three rival CMFB loops on one folded-cascode OTA (Requirements "
         "item 1) and for a report that ranks them and prints the unmet rows with the best figure "
         "reached (Acceptance).", "", "## Variants", ""]
    for v in all_vars:
        s = by.get(v["cell"])
        if s is None:
            L.append(f"- ({v['variant']}) {v['cell']}: {v['title']}. **Not built**: not ranked.")
        else:
            L.append(f"- ({v['variant']}) {v['cell']}: {v['title']}. Datasheet `reports/{v['cell']}.json` "
                     f"(sha256 {s['sha256'][:16]}...), bench set `{s['set']}`, invocation {', '.join(s['stamps'])}.")
    L += ["", "## Figures side by side", "",
          "Per row and view: the verdict, the worst figure over the set's conditions (and Monte Carlo "
          "samples where the row has them), its condition, its signed margin (positive: met) and the run "
          "that made it.", "", _md("row", "limit", "view", *cols), "|" + "---|" * (3 + len(cols))]
    for r in spec["rows"]:
        if not any(v["cell"] in r["applies_to"] for v in all_vars):
            continue
        tag = f"{r['title']} ({r['kind']})" + (f", {r['at']}" if r.get("at") else "")
        vlist = ("layout",) if r["id"] == AREA_ROW else VIEWS
        for view in vlist:
            cells = []
            for v in all_vars:
                s = by.get(v["cell"])
                if s is None:
                    cells.append("not built")
                    continue
                d = s["rows"][r["id"]]
                if d["status"] == "not built":
                    cells.append("not built")
                elif view == "layout":
                    cells.append(_wcell(d["layout"], r["unit"], d.get("reason")))
                else:
                    cells.append(_wcell(d[view], r["unit"], d.get(f"{view}_reason")))
            L.append(_md(tag, _lim(r["limit"], r["unit"]), VIEW_TITLE.get(view, view), *cells))
    for view in VIEWS:
        cells = []
        for v in all_vars:
            s = by.get(v["cell"])
            if s is None:
                cells.append("not built")
                continue
            c = s["cm_loop"][view]
            cells.append(f"least phase margin {_v(c['pm_deg'])} deg at {c['pm_at']}; least loop gain "
                         f"{_v(c['gain_db'])} dB at {c['gain_at']} ({c['points']} points)")
        L.append(_md("common-mode loop (project figures, the datasheet's cm_loop)", "project check: phase margin >= 45 deg",
                     VIEW_TITLE[view], *cells))
    for view in VIEWS:
        cells = []
        for v in all_vars:
            s = by.get(v["cell"])
            w = None if s is None else s["wells"].get(view)
            if s is None:
                cells.append("not built")
            elif w is None:
                cells.append("not given by the datasheet" + (" (not a bulk-driven variant)"
                                                             if v["variant"] != WELL_VARIANT else ""))
            elif "absent" in w:
                cells.append(f"absent: {w['absent']}")
            else:
                cells.append(f"largest {_v(w['value_nA'])} nA, {w['device']} at {w['condition']}, point {w['point']}")
        L.append(_md(f"bulk junction current (variant ({WELL_VARIANT}))", "no limit (information)",
                     VIEW_TITLE[view], *cells))
    L += ["", "The loop gain is the common-mode loop's gain at the bench's lowest frequency; the "
          "phase margin's gate is the project's own check (the datasheet's cm_pm), and the least "
          "phase margin here equals that check's worst (the report fails when they differ).",
          "", "## Output common mode against Vod", "",
          f"![output common mode against Vod, each variant at its worst condition]({plot_name})", "",
          "Each built variant at the worst condition of its output common-mode row (extracted: solid; "
          "schematic: dashed); the points at Vod = +-0.8 V are the row's figures there and the point at "
          "Vod = 0 the datasheet's cm_vod0 check at the same condition. Grey: the specification's window.", ""]
    for s in ranked:
        for view in VIEWS:
            c = s["curves"][view]
            if c is None:
                L.append(f"- {s['cell']} {VIEW_TITLE[view]}: not run")
            else:
                L.append(f"- {s['cell']} {VIEW_TITLE[view]} at {c['condition']}: {_v(c['neg'])} V at Vod = -0.8 V, "
                         f"{_v(c['zero'])} V at 0, {_v(c['pos'])} V at +0.8 V")
    L += ["", "## Ranking", "", RULE_TEXT, "",
          _md("rank", "variant", "binding rows met after extraction", "output common mode: worst margin, extracted (V)",
              "current: worst, extracted (uA)", "why below the one above"), "|---|---|---|---|---|---|"]
    for s in ranked:
        why = ("first" if s["rank"] == 1 and not s["tied"] else
               "tied with the one above: equal in all three terms" if s["tied"] else f"decided by the {s['decided_by']}")
        L.append(_md(s["rank"], f"{s['cell']} ({s['variant']})", f"{s['met']} of {len(s['binding'])}",
                     _m(s["cm_margin"]), _v(s["current"]), why))
    ties = [s["cell"] for s in ranked if s["tied"]]
    L += ["", ("Ties: " + ", ".join(f"{c} is tied with the variant ranked above it" for c in ties) + ".")
          if ties else "No two variants are tied."]
    nb = [v for v in all_vars if not v["built"]]
    if nb:
        L += ["", "Not built, not ranked: " + ", ".join(f"{v['cell']} ({v['variant']})" for v in nb) + "."]
    L += ["", "## Unmet rows, with the best figure reached", "",
          "The binding rows not met in the datasheets, as the list of unmet figures (`make unmet`) "
          "prints them: the best figure reached is the figure at the worst condition.", ""]
    L += [f"- {x}" for x in unmet_lines] or ["- none: every binding row of every built variant is met"]
    return "\n".join(L) + "\n"


# --------------------------------------------------------------------------- plot

COLOURS = {"a": "tab:green", "b": "tab:blue", "c": "tab:red"}


def draw_vocm(ranked: list[dict], spec: dict, out: Path) -> Path:
    row = next((r for r in spec["rows"] if r["id"] == CM_ROW), None)
    if row is None:
        raise RankingError("the table has no output_cm row")
    centre, half, vod = row["limit"]["centre"], row["limit"]["halfwidth"], row["vod_V"]
    from .plots import _plt
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.6, 3.6))
    drawn = 0
    for s in ranked:
        for view, style in (("pex", "-o"), ("sch", "--s")):
            c = s["curves"][view]
            if c is None:
                continue
            pts = [(x, y) for x, y in ((-vod, c["neg"]), (0.0, c["zero"]), (vod, c["pos"])) if y is not None]
            if not pts:
                continue
            xs, ys = zip(*pts)
            ax.plot(xs, ys, style, ms=3.5, lw=1.0, color=COLOURS.get(s["variant"], "grey"),
                    label=f"({s['variant']}) {VIEW_TITLE[view]}, {c['condition']}"
                    + (" (a point unreached)" if len(pts) < 3 else ""))
            drawn += 1
    if not drawn:
        plt.close(fig)
        raise RankingError("no output common-mode curve to plot")
    ax.axhspan(centre - half, centre + half, color="0.85", zorder=0)
    ax.set_xlabel("Vod (V)", fontsize=8)
    ax.set_ylabel("output common mode (V)", fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=6, loc="best", frameon=False)
    ax.set_title(f"Output common mode against Vod, each variant at its worst condition\n"
                 f"(grey: {centre:g} V +- {1e3 * half:g} mV)", fontsize=8)
    fig.tight_layout()
    out = Path(out)
    fig.savefig(out, dpi=90)
    plt.close(fig)
    return out


# --------------------------------------------------------------------------- the step

def make(spec: dict, reports_dir: Path, out_dir: Path, run: str | None = None) -> dict:
    """Read the datasheets, rank, write the report; return the record written to ranking.json."""
    reports_dir, out_dir = Path(reports_dir), Path(out_dir)
    all_vars = variants(spec)
    built = [v for v in all_vars if v["built"]]
    if not built:
        raise RankingError("no OTA variant of the specification's table is built")
    summaries = []
    for var in built:
        path = reports_dir / f"{var['cell']}.json"
        s = read_variant(load_datasheet(path, var["cell"]), var, spec)
        s["sha256"] = sha256_of(path)
        if run is not None and s["stamps"] != [run]:
            raise RankingError(f"{var['cell']}: its datasheet comes from invocation(s) {', '.join(s['stamps'])}, "
                               f"not from this one ({run}): its study did not write it")
        summaries.append(s)
    sets = {s["set"] for s in summaries}
    if len(sets) != 1:
        raise RankingError("the datasheets were judged on different bench sets: "
                           + ", ".join(f"{s['cell']} {s['set']}" for s in summaries))
    ranked = rank(summaries)
    lines = _unmet_lines(built, spec, reports_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    plot = draw_vocm(ranked, spec, out_dir / OUTPUTS[1])
    (out_dir / OUTPUTS[0]).write_text(render(all_vars, ranked, spec, lines, plot.name, run))
    rec = {"rule": RULE_TEXT,
           "order": [{"rank": s["rank"], "cell": s["cell"], "variant": s["variant"], "tied": s["tied"],
                      "decided_by": s["decided_by"], "met": s["met"], "binding": len(s["binding"]),
                      "cm_margin": s["cm_margin"], "current": s["current"]} for s in ranked],
           "not_built": [v["cell"] for v in all_vars if not v["built"]],
           "sources": {s["cell"]: s["sha256"] for s in summaries},
           "set": sets.pop(), "run": run, "unmet": lines}
    (out_dir / OUTPUTS[2]).write_text(json.dumps(rec, indent=1) + "\n")
    return rec


def cli(argv) -> int:
    ap = argparse.ArgumentParser(prog="python -m capshare ranking")
    ap.add_argument("--reports", type=Path, default=paths.REPORTS, help="the folder of the datasheets")
    ap.add_argument("--out", type=Path, default=None, help="where to write the report (default: --reports)")
    ap.add_argument("--run", default=None,
                    help="require every datasheet to come from this invocation (make study gives its own)")
    a = ap.parse_args(argv)
    out = a.out or a.reports
    try:
        rec = make(specmod.load(), a.reports, out, a.run)
    except (RankingError, UnmetError, specmod.SpecError, OSError, KeyError, TypeError, ValueError) as exc:
        for name in OUTPUTS:
            (Path(out) / name).unlink(missing_ok=True)
        print(f"ranking: FAILED, {type(exc).__name__ + ': ' if not isinstance(exc, RankingError) else ''}{exc}")
        return 1
    print(f"ranking: wrote {Path(out) / OUTPUTS[0]}, {OUTPUTS[1]} and {OUTPUTS[2]}")
    for o in rec["order"]:
        print(f"  {o['rank']}. {o['cell']} ({o['variant']}): {o['met']} of {o['binding']} binding rows met after "
              f"extraction, output common-mode margin {_m(o['cm_margin'])} V, current {_v(o['current'])} uA"
              + (" (tied with the one above)" if o["tied"] else ""))
    for c in rec["not_built"]:
        print(f"  not built, not ranked: {c}")
    return 0
