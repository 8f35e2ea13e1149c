"""gm/ID sizing: `python -m capshare size` turns design/choices.yaml into design/sizing.yaml.

For every device with `gm_id` and `id_uA`, the tt table of the project's own sweep
(build/gmid/tt.npz, 27 C) gives the current density ID/W at that gate length and gm/ID;
the total width is id_uA / density, split over `m` units of `nf` fingers each, with the
finger width rounded to a 0.01 um grid and at least 0.42 um. Devices with a fixed `w`
(dummies) are copied. The table's predicted |VGS|, gm and gds at the sized point are
written next to each device as informational fields.

Only gate lengths present in the table are accepted (no interpolation across L: the
kit's models are binned in L). Devices that share both gate and source nets form a
current mirror; they must share model, L and gm/ID, or sizing fails.
"""
from __future__ import annotations

import argparse
import math
from pathlib import Path

import numpy as np
import yaml

from . import paths, sweep

GRID = 0.01          # um, finger-width grid
WF_MIN = 0.42        # um, least finger width
TYPE_OF = {"sky130_fd_pr__nfet_01v8": "nfet", "sky130_fd_pr__pfet_01v8": "pfet"}
NETS = ("d", "g", "s", "b")
REQUIRED = ("model", "d", "g", "s", "b", "role", "l", "nf", "m", "group")
OUT_FIELDS = ("model", "d", "g", "s", "b", "role", "l", "w", "nf", "m", "group")


class SizingError(ValueError):
    pass


def load_yaml(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"missing file {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as exc:
        raise SizingError(f"{path} is not valid YAML: {exc}") from exc
    if not isinstance(data, dict) or not isinstance(data.get("cells"), dict) or not data["cells"]:
        raise SizingError(f"{path} has no cells")
    return data


def check_cell(name: str, cell: dict, sized: bool) -> None:
    """Structure of one cell of choices.yaml (sized=False) or sizing.yaml (sized=True)."""
    if not isinstance(cell, dict):
        raise SizingError(f"cell {name} is not a mapping")
    ports = cell.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) for p in ports):
        raise SizingError(f"cell {name}: ports missing or not a list of names")
    devs = cell.get("devices")
    if not isinstance(devs, dict) or not devs:
        raise SizingError(f"cell {name}: no devices")
    for dn, d in devs.items():
        if not isinstance(d, dict):
            raise SizingError(f"{name}.{dn}: not a mapping")
        need = REQUIRED + (("w",) if sized else ())
        miss = [k for k in need if k not in d]
        if miss:
            raise SizingError(f"{name}.{dn}: missing {', '.join(miss)}")
        if d["model"] not in TYPE_OF:
            raise SizingError(f"{name}.{dn}: model {d['model']!r} is not nfet_01v8/pfet_01v8")
        for k in NETS + ("role", "group"):
            if not isinstance(d[k], str) or not d[k]:
                raise SizingError(f"{name}.{dn}: field {k} must be a non-empty string")
        for k in ("l",) + (("w",) if sized else ()):
            v = d[k]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
                raise SizingError(f"{name}.{dn}: {k}={v!r} is not a positive number")
        for k in ("nf", "m"):
            v = d[k]
            if isinstance(v, bool) or not isinstance(v, int) or v < 1:
                raise SizingError(f"{name}.{dn}: {k}={v!r} is not a positive integer")
        if sized and d["w"] / d["nf"] < WF_MIN - 1e-9:
            raise SizingError(f"{name}.{dn}: finger width {d['w'] / d['nf']:.3f} um < {WF_MIN}")
        if not sized:
            has_gmid = "gm_id" in d and "id_uA" in d
            if has_gmid == ("w" in d):
                raise SizingError(f"{name}.{dn}: give either gm_id and id_uA, or a fixed w")
            if has_gmid:
                for k in ("gm_id", "id_uA"):
                    v = d[k]
                    if isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
                        raise SizingError(f"{name}.{dn}: {k}={v!r} is not a positive number")


def check_mirrors(name: str, devs: dict) -> None:
    """Devices with the same gate and source nets (same VGS) must share model, L and gm/ID."""
    groups: dict[tuple[str, str], list[str]] = {}
    for dn, d in devs.items():
        if "gm_id" not in d:
            continue
        groups.setdefault((d["g"], d["s"]), []).append(dn)
    for (g, s), names in groups.items():
        keys = {(devs[n]["model"], float(devs[n]["l"]), float(devs[n]["gm_id"])) for n in names}
        if len(keys) > 1:
            detail = ", ".join(f"{n}: L={devs[n]['l']} gm/ID={devs[n]['gm_id']}" for n in names)
            raise SizingError(f"{name}: mirror on gate {g} / source {s} does not share "
                              f"model, L and gm/ID ({detail})")


class Lookup:
    """Current density and small-signal values against gm/ID at one L, from a sweep table."""

    def __init__(self, tab: dict):
        self.tab = tab
        self.W = float(tab["W"])

    def point(self, typ: str, L: float, gm_id: float) -> dict[str, float]:
        Ls = self.tab[f"{typ}_L"]
        hit = np.where(np.abs(Ls - L) < 1e-6)[0]
        if hit.size != 1:
            raise SizingError(f"L={L} um of {typ} is not in the sweep table "
                              f"(has {', '.join(f'{x:g}' for x in Ls)})")
        i = int(hit[0])
        vgs = self.tab["vgs"]
        idv = self.tab[f"{typ}_id"][i]
        gm = self.tab[f"{typ}_gm"][i]
        gds = self.tab[f"{typ}_gds"][i]
        ok = idv > 0
        g = np.where(ok, gm / np.where(ok, idv, 1.0), 0.0)
        k0 = int(np.argmax(g))
        # The branch above the gm/ID peak, where gm/ID falls as |VGS| rises.
        br = slice(k0, len(vgs))
        gb, vb = g[br], vgs[br]
        if not np.all(np.diff(gb) < 0):
            # keep the strictly falling run from the peak
            stop = int(np.argmax(np.diff(gb) >= 0)) + 1
            gb, vb = gb[:stop], vb[:stop]
        if not (gb[-1] <= gm_id <= gb[0]):
            raise SizingError(f"gm/ID={gm_id} of {typ} at L={L} is outside the table's "
                              f"{gb[-1]:.2f} .. {gb[0]:.2f} /V")
        v = float(np.interp(gm_id, gb[::-1], vb[::-1]))
        dens = float(np.interp(v, vgs, idv)) / self.W          # A per um
        return {"vgs": v, "density": dens,
                "gm_per_um": float(np.interp(v, vgs, gm)) / self.W,
                "gds_per_um": float(np.interp(v, vgs, gds)) / self.W}


def size_device(dn: str, d: dict, look: Lookup) -> dict:
    out = {k: d[k] for k in OUT_FIELDS if k in d}
    if "w" in d:  # fixed width (dummies): copied
        out["w"] = float(d["w"])
        return out
    typ = TYPE_OF[d["model"]]
    p = look.point(typ, float(d["l"]), float(d["gm_id"]))
    wtot = d["id_uA"] * 1e-6 / p["density"]
    nf, m = int(d["nf"]), int(d["m"])
    wf = max(round(wtot / (nf * m) / GRID) * GRID, 0.0)
    if wf < WF_MIN - 1e-9:
        raise SizingError(f"{dn}: finger width {wtot / (nf * m):.3f} um < {WF_MIN} um; "
                          f"use fewer fingers or units")
    w = round(wf * nf, 4)
    out["w"] = w
    wt = w * m
    out["gm_id"] = float(d["gm_id"])
    out["id_uA"] = float(d["id_uA"])
    out["vgs_V"] = round(p["vgs"], 4)
    out["gm_uS"] = round(p["gm_per_um"] * wt * 1e6, 3)
    out["gds_uS"] = round(p["gds_per_um"] * wt * 1e6, 4)
    return out


def size_all(choices: dict, tab: dict) -> dict:
    look = Lookup(tab)
    cells = {}
    for cn, cell in choices["cells"].items():
        check_cell(cn, cell, sized=False)
        check_mirrors(cn, cell["devices"])
        c = {k: v for k, v in cell.items() if k != "devices"}
        c["devices"] = {dn: size_device(dn, d, look) for dn, d in cell["devices"].items()}
        cells[cn] = c
    return {"cells": cells}


def header(tab_path: Path, tab: dict) -> str:
    rel = tab_path
    try:
        rel = tab_path.resolve().relative_to(paths.ROOT)
    except ValueError:
        pass
    return (
        "# GENERATED by capshare/size.py (`python -m capshare size`) from design/choices.yaml\n"
        f"# and the gm/ID table {rel} (section tt, {float(tab['temp']):g} C, |VDS| = "
        f"{float(tab['vds']):g} V, VSB = 0,\n"
        f"# swept at W = {float(tab['W']):g} um, nf = 1). Edit design/choices.yaml, not this file.\n"
        "# w: total width of ONE unit over its nf fingers (um); total width = w * m.\n"
        "# gm_id, id_uA: the sizing targets; vgs_V, gm_uS, gds_uS: the table's prediction for\n"
        "# the whole device (all units) at that point (informational).\n")


def write(sizing: dict, path: Path, head: str) -> None:
    Path(path).write_text(head + yaml.safe_dump(sizing, sort_keys=False, width=120))


def load_sizing(path: Path | None = None) -> dict:
    """Read and check a sizing table; raise SizingError on anything missing or garbled."""
    data = load_yaml(path or paths.SIZING)
    for cn, cell in data["cells"].items():
        check_cell(cn, cell, sized=True)
    return data


def cli(argv) -> int:
    ap = argparse.ArgumentParser(prog="python -m capshare size")
    ap.add_argument("--choices", default=str(paths.CHOICES))
    ap.add_argument("--tables", default=None, help="gm/ID table folder (default build/gmid)")
    ap.add_argument("--out", default=str(paths.SIZING))
    a = ap.parse_args(argv)
    choices = load_yaml(Path(a.choices))
    tab = sweep.load("tt", a.tables)
    sizing = size_all(choices, tab)
    tab_path = sweep.table_dir(a.tables) / "tt.npz"
    write(sizing, Path(a.out), header(tab_path, tab))
    for cn, cell in sizing["cells"].items():
        print(f"{cn}: {len(cell['devices'])} devices")
        for dn, d in cell["devices"].items():
            extra = (f" gm/ID {d['gm_id']:g} id {d['id_uA']:g} uA vgs {d['vgs_V']:.3f}"
                     if "gm_id" in d else " (fixed)")
            print(f"  {dn:5s} L={d['l']:<5g} w={d['w']:<8g} nf={d['nf']} m={d['m']}{extra}")
    print(f"wrote {a.out}")
    return 0
