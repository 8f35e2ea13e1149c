"""The specification's table: load spec/specification.yaml, and parse the limits and
conditions out of the specification's own text so that a test can hold the two together.

The parser reads the specification, Requirements items 2, 3 and 6, and the sentence of
its opening paragraph that gives clock, band and OSR. Anything it cannot parse raises
SpecError; it never guesses.
"""
from __future__ import annotations

import re
from pathlib import Path

import yaml

from . import paths


class SpecError(ValueError):
    pass


def load(path: Path | None = None) -> dict:
    path = Path(path or paths.SPEC_YAML)
    if not path.is_file():
        raise SpecError(f"specification table missing: {path}")
    data = yaml.safe_load(path.read_text())
    if not isinstance(data, dict):
        raise SpecError(f"specification table unreadable: {path}")
    for key in ("system", "conditions", "ci", "rows", "cells", "benches", "faults"):
        if key not in data:
            raise SpecError(f"specification table has no '{key}' section: {path}")
    ids = [r["id"] for r in data["rows"]]
    if len(ids) != len(set(ids)):
        raise SpecError("specification table repeats a row id")
    return data


def rows_for(cell: str, spec: dict | None = None) -> list[dict]:
    spec = spec or load()
    return [r for r in spec["rows"] if cell in r["applies_to"]]


# --------------------------------------------------------------------------------------
# Parsing the specification's text

_UNIT_SCALE = {"mV": ("V", 1e-3), "V": ("V", 1.0), "dB": ("dB", 1.0), "deg": ("deg", 1.0),
               "ns": ("ns", 1.0), "uA": ("uA", 1.0), "mm2": ("mm2", 1.0)}

_LIMIT = re.compile(r"^(?P<title>.*?)\s*(?P<op>>=|<=)\s*(?P<val>\d+(?:\.\d+)?)\s*"
                    r"(?P<unit>dB|deg|ns|uA|mm2)(?![\w])\s*(?P<at>.*)$")
_WINDOW = re.compile(r"^(?P<title>.*?)\s+within\s+(?P<c>\d+(?:\.\d+)?)\s*(?P<cu>mV|V)\s*\+-\s*"
                     r"(?P<h>\d+(?:\.\d+)?)\s*(?P<hu>mV|V)(?![\w])\s*(?P<at>.*)$")


def _item(text: str, n: int) -> str:
    m = re.search(rf"^{n}\.\s+(.*?)(?=^\d+\.\s|^\S[^\n]*:\s*$|\Z)", text, re.M | re.S)
    if not m:
        raise SpecError(f"the specification's Requirements item {n} was not found")
    return " ".join(m.group(1).split())


def _scaled(val: str, unit: str) -> tuple[float, str]:
    base, k = _UNIT_SCALE[unit]
    return round(float(val) * k, 9), base


def parse_row(phrase: str, kind: str) -> dict:
    phrase = phrase.strip().rstrip(".")
    m = _WINDOW.match(phrase)
    if m:
        c, cu = _scaled(m["c"], m["cu"])
        h, hu = _scaled(m["h"], m["hu"])
        if cu != hu:
            raise SpecError(f"window with mixed units: {phrase!r}")
        return {"title": m["title"].strip(), "kind": kind, "limit": {"centre": c, "halfwidth": h},
                "unit": cu, "at": m["at"].strip()}
    m = _LIMIT.match(phrase)
    if m:
        v, u = _scaled(m["val"], m["unit"])
        side = "min" if m["op"] == ">=" else "max"
        return {"title": m["title"].strip(), "kind": kind, "limit": {side: v}, "unit": u,
                "at": m["at"].strip()}
    raise SpecError(f"unparsed row of the specification: {phrase!r}")


def parse_text(text: str) -> dict:
    """Limits and conditions as the specification's text states them."""
    item2 = _item(text, 2)
    m = re.match(r"Binding rows for each variant, as an SC integrator at (?P<corners>.+?), "
                 r"(?P<t1>-?\d+) and (?P<t2>-?\d+) C, (?P<v1>\d+(?:\.\d+)?) to (?P<v2>\d+(?:\.\d+)?) V:"
                 r"\s*(?P<binding>.+?)\.\s*Stretch rows:\s*(?P<stretch>.+?)\.?$", item2)
    if not m:
        raise SpecError("the specification's Requirements item 2 does not read as expected")
    corners = [c.strip().lower() for c in re.split(r",|\band\b", m["corners"]) if c.strip()]
    rows = [parse_row(p, "binding") for p in m["binding"].split(";")]
    rows += [parse_row(p, "stretch") for p in m["stretch"].split(",")]
    mc = re.search(r"(\d+)-run fixed-seed Monte Carlo", item2)
    if not mc:
        raise SpecError("the Monte Carlo run count was not found in Requirements item 2")
    sysm = re.search(r"clocked at (?P<clk>\d+(?:\.\d+)?) MHz for an (?P<band>\d+) kHz band \(OSR (?P<osr>\d+)\)",
                     text)
    if not sysm:
        raise SpecError("clock, band and OSR were not found in the specification's opening")
    item3 = _item(text, 3)
    cv = re.search(r"driven with the (?P<amp>\d+) fF sine on a (?P<rng>\d+) fF range at the coherent bin "
                   r"nearest (?P<f>\d+) Hz", item3)
    if not cv:
        raise SpecError("the CV-C stimulus was not found in Requirements item 3")
    item4 = _item(text, 4)
    mm = re.search(r"immune to (?P<pct>\d+)% input-capacitor mismatch", item4)
    if not mm:
        raise SpecError("the capacitor-sharing mismatch was not found in Requirements item 4")
    item6 = _item(text, 6)
    if "inaccuracy is a stretch row" not in item6:
        raise SpecError("the temperature sensor's stretch row was not found in Requirements item 6")
    rows.append({"title": "temperature sensor inaccuracy", "kind": "stretch", "limit": None,
                 "unit": None, "at": ""})
    return {
        "corners": corners,
        "temperatures_C": [float(m["t1"]), float(m["t2"])],
        "supplies_V": [float(m["v1"]), float(m["v2"])],
        "mc_runs": int(mc.group(1)),
        "clock_MHz": float(sysm["clk"]), "band_kHz": float(sysm["band"]), "osr": int(sysm["osr"]),
        "cvc": {"sine_fF": float(cv["amp"]), "range_fF": float(cv["rng"]), "bin_near_Hz": float(cv["f"])},
        "capshare_mismatch_pct": float(mm["pct"]),
        "rows": rows,
    }


def _match_row(parsed: dict, table_rows: list[dict]) -> dict | None:
    hits = [r for r in table_rows if r["title"].lower() in parsed["title"].lower()]
    return hits[0] if len(hits) == 1 else None


def compare(text: str, table: dict) -> list[str]:
    """Every difference between the specification's text and the table; [] when they agree."""
    p = parse_text(text)
    diffs: list[str] = []
    cond = table["conditions"]
    if sorted(cond["corners"]) != sorted(p["corners"]):
        diffs.append(f"corners: table {cond['corners']} vs specification {p['corners']}")
    if [min(cond["temperatures_C"]), max(cond["temperatures_C"])] != p["temperatures_C"]:
        diffs.append(f"temperature extremes: table {cond['temperatures_C']} vs specification {p['temperatures_C']}")
    if [min(cond["supplies_V"]), max(cond["supplies_V"])] != p["supplies_V"]:
        diffs.append(f"supply extremes: table {cond['supplies_V']} vs specification {p['supplies_V']}")
    if cond["monte_carlo"]["runs"] != p["mc_runs"]:
        diffs.append(f"Monte Carlo runs: table {cond['monte_carlo']['runs']} vs specification {p['mc_runs']}")
    sysd = table["system"]
    for k in ("clock_MHz", "band_kHz", "osr"):
        if float(sysd.get(k, float("nan"))) != float(p[k]):
            diffs.append(f"system {k}: table {sysd.get(k)} vs specification {p[k]}")
    stim = table.get("stimulus", {})
    for k, v in p["cvc"].items():
        if float(stim.get("cvc_" + k, float("nan"))) != v:
            diffs.append(f"stimulus cvc_{k}: table {stim.get('cvc_' + k)} vs specification {v}")
    if float(stim.get("capshare_mismatch_pct", float("nan"))) != p["capshare_mismatch_pct"]:
        diffs.append("stimulus capshare_mismatch_pct differs from the specification")
    seen = set()
    for pr in p["rows"]:
        tr = _match_row(pr, table["rows"])
        if tr is None:
            diffs.append(f"row '{pr['title']}' of the specification has no single row in the table")
            continue
        seen.add(tr["id"])
        if tr["kind"] != pr["kind"]:
            diffs.append(f"row {tr['id']}: kind {tr['kind']} vs specification {pr['kind']}")
        if tr["limit"] != pr["limit"]:
            diffs.append(f"row {tr['id']}: limit {tr['limit']} vs specification {pr['limit']}")
        if tr["unit"] != pr["unit"] and pr["unit"] is not None:
            diffs.append(f"row {tr['id']}: unit {tr['unit']} vs specification {pr['unit']}")
        # numbers in the row's condition text ("1 pF load", "|Vod| = 0.8 V", ...)
        for key, pat in (("load_pF", r"(\d+(?:\.\d+)?) pF load"), ("vod_V", r"\|Vod\| = (\d+(?:\.\d+)?) V"),
                         ("freq_kHz", r"at (\d+(?:\.\d+)?) kHz"), ("band_kHz", r"in (\d+(?:\.\d+)?) kHz")):
            mm = re.search(pat, pr["at"])
            if mm and float(tr.get(key, float("nan"))) != float(mm.group(1)):
                diffs.append(f"row {tr['id']}: {key} {tr.get(key)} vs specification {mm.group(1)}")
        mm = re.search(r"of a (\d+(?:\.\d+)?) V differential step to (\d+(?:\.\d+)?)%", pr["title"])
        if mm and (float(tr.get("step_V", "nan")) != float(mm.group(1))
                   or float(tr.get("accuracy_pct", "nan")) != float(mm.group(2))):
            diffs.append(f"row {tr['id']}: step or accuracy differs from the specification")
    for tr in table["rows"]:
        if tr["id"] not in seen:
            diffs.append(f"table row {tr['id']} is not in the specification")
    return diffs
