"""gm/ID sweeps of sky130 nfet_01v8 and pfet_01v8: `python -m capshare sweep`.

One ngspice process per corner section (tt ss ff sf fs by default) runs the deck
benches/gmid_sweep.spice with every gate length of both device types in it: |VGS| is
swept from 0 to VGMAX, nested in a sweep of |VDS| over a few fixed values, with VSB = 0,
and the devices' internal vectors (id gm gds vth cgg cgso cgdo cgbo) are saved. Output, per corner, in the table folder
(build/gmid by default):

  <corner>.npz   arrays per type t in (nfet, pfet):
                   t_L [nL] um, vgs [nV] |VGS| in V, vds [nD] |VDS| in V,
                   t_id t_gm t_gds t_vth t_cgg t_cgso t_cgdo t_cgbo [nD, nL, nV]
                   (|id| in A, gm gds in S, |vth| in V, caps in F, for one device of
                   width W and nf=1), and the scalars W, vds, temp.
  index.json     for every corner in the folder: file, section, temperature, W, |VDS|,
                   L values, and the drain currents at a reference point with the skew
                   measured against tt (the combined library's sf/fs section labels are
                   skewed opposite to its header comment, so the measured behaviour is
                   recorded next to the section name).

Everything that cannot be read raises: a missing or garbled table, a vector that
ngspice did not write, a non-monotonic or NaN column.
"""
from __future__ import annotations

import argparse
import json
from pathlib import Path

import numpy as np

from . import ngspice, paths

TEMPLATE = paths.ROOT / "benches" / "gmid_sweep.spice"
TYPES = ("nfet", "pfet")
MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
QUANTS = ("id", "gm", "gds", "vth", "cgg", "cgso", "cgdo", "cgbo")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
L_VALUES = (0.15, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0)
W_UM = 5.0
VDS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9)   # |VDS| grid, V (0.1 V steps)
VGMAX = 1.8
VGSTEP = 0.01
VDDP = 1.8
TEMP = 27.0
REF_L = 0.15        # reference point for the recorded skew: L = 0.15 um,
REF_VGS = 0.9       # |VGS| = |VDS| = 0.9 V (W = W_UM)


def table_dir(out: Path | None = None) -> Path:
    return Path(out) if out is not None else paths.BUILD / "gmid"


def _inst(t: str, i: int) -> str:
    return f"x{t[0]}{i}"


def _vec(t: str, i: int, q: str) -> str:
    return f"@m.{_inst(t, i)}.m{MODEL[t]}[{q}]"


def _geom(w: float, nf: int) -> str:
    return (f"ad='int(({nf}+1)/2) * {w}/{nf} * 0.29' pd='2*int(({nf}+1)/2) * ({w}/{nf} + 0.29)' "
            f"as='int(({nf}+2)/2) * {w}/{nf} * 0.29' ps='2*int(({nf}+2)/2) * ({w}/{nf} + 0.29)'")


def build_deck(corner: str, lvals=L_VALUES, w: float = W_UM, vds=VDS,
               temp: float = TEMP, vgmax: float = VGMAX, vgstep: float = VGSTEP) -> str:
    text = TEMPLATE.read_text()
    devs, saves, vecs = [], [], {t: [] for t in TYPES}
    for t in TYPES:
        d, g, s = ("dn", "gn", "0") if t == "nfet" else ("dp", "gp", "vdp")
        for i, L in enumerate(lvals):
            devs.append(f"{_inst(t, i).upper()} {d} {g} {s} {s} {MODEL[t]} L={L} W={w} nf=1 "
                        f"{_geom(w, 1)} mult=1 m=1")
            for q in QUANTS:
                saves.append(_vec(t, i, q))
                vecs[t].append(_vec(t, i, q))
    fill = {
        "LIB": ngspice.lib_line(corner),
        "TEMP": f"{temp:g}",
        "VDS0": f"{vds[0]:g}",
        "VDS1": f"{vds[-1]:g}",
        "VDSSTEP": f"{(vds[-1] - vds[0]) / (len(vds) - 1):g}",
        "VDDP": f"{VDDP:g}",
        "VGMAX": f"{vgmax:g}",
        "VGSTEP": f"{vgstep:g}",
        "DEVICES": "\n".join(devs),
        "SAVES": "save " + " ".join(saves),
        "VECS_N": " ".join(vecs["nfet"]),
        "VECS_P": " ".join(vecs["pfet"]),
    }
    for k, v in fill.items():
        text = text.replace(f"@@{k}@@", v)
    if "@@" in text:
        raise ValueError("unfilled placeholder in the sweep template")
    return text


def _read_dat(path: Path, names: list[str]) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise FileNotFoundError(f"sweep output missing: {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"empty sweep output {path}")
    head = lines[0].split()
    if len(head) != len(names) + 1 or [h.lower() for h in head[1:]] != [n.lower() for n in names]:
        raise ValueError(f"unexpected columns in {path}")
    data = np.array([[float(x) for x in ln.split()] for ln in lines[1:] if ln.strip()])
    if data.ndim != 2 or data.shape[1] != len(names) + 1:
        raise ValueError(f"garbled data in {path}")
    return data[:, 0], data[:, 1:]


def run_corner(corner: str, out: Path | None = None, lvals=L_VALUES, w: float = W_UM,
               vds=VDS, temp: float = TEMP) -> Path:
    """Sweep one corner section in one ngspice process; write <corner>.npz; return its path."""
    out = table_dir(out)
    run_dir = out / "run" / corner
    deck = build_deck(corner, lvals, w, vds, temp)
    text = ngspice.run(deck, run_dir, "sweep")
    if ngspice.read_values(text).get("sweep_done") != 1:
        raise ngspice.NgspiceError(f"sweep of {corner} did not finish")
    arrays: dict[str, np.ndarray] = {}
    for t in TYPES:
        names = [_vec(t, i, q) for i in range(len(lvals)) for q in QUANTS]
        scale, data = _read_dat(run_dir / f"{t}.dat", names)
        nd = len(vds)
        if len(scale) % nd:
            raise ValueError(f"{corner}: {t} sweep has {len(scale)} points, not a multiple of {nd}")
        nv = len(scale) // nd
        vgs = np.abs(scale[:nv])
        if not np.allclose(np.abs(scale).reshape(nd, nv), vgs):
            raise ValueError(f"{corner}: {t} sweep points are not a |VGS| grid per |VDS|")
        data = data.reshape(nd, nv, len(lvals), len(QUANTS))
        for k, q in enumerate(QUANTS):
            col = np.transpose(data[:, :, :, k], (0, 2, 1)).copy()   # [nD, nL, nV]
            if q in ("id", "vth"):
                col = np.abs(col)
            arrays[f"{t}_{q}"] = col
        arrays[f"{t}_L"] = np.array(lvals, float)
        arrays["vgs"] = vgs
    arrays["W"] = np.array(w)
    arrays["vds"] = np.array(vds, float)
    arrays["temp"] = np.array(temp)
    _check(arrays, corner)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{corner}.npz"
    np.savez(path, **arrays)
    return path


def _check(tab: dict, name: str) -> None:
    for t in TYPES:
        for q in QUANTS:
            a = tab[f"{t}_{q}"]
            if a.shape != (len(tab["vds"]), len(tab[f"{t}_L"]), len(tab["vgs"])):
                raise ValueError(f"{name}: {t}_{q} has shape {a.shape}")
            if not np.all(np.isfinite(a)):
                raise ValueError(f"{name}: {t}_{q} holds non-finite values")
        idv = tab[f"{t}_id"][:, :, 1:]
        if np.any(np.diff(idv, axis=2) <= 0):
            raise ValueError(f"{name}: {t} drain current does not rise with |VGS|")


def load(corner: str = "tt", out: Path | None = None) -> dict[str, np.ndarray]:
    """Read <corner>.npz; raise on a missing, garbled or incomplete table."""
    path = table_dir(out) / f"{corner}.npz"
    if not path.is_file():
        raise FileNotFoundError(f"gm/ID table missing: {path} (run `python -m capshare sweep`)")
    try:
        with np.load(path) as z:
            tab = {k: z[k] for k in z.files}
    except Exception as exc:  # a truncated or garbled file
        raise ValueError(f"gm/ID table {path} cannot be read: {exc}") from exc
    need = ["vgs", "W", "vds", "temp"] + [f"{t}_{q}" for t in TYPES for q in QUANTS + ("L",)]
    missing = [k for k in need if k not in tab]
    if missing:
        raise ValueError(f"gm/ID table {path} lacks {', '.join(missing)}")
    _check(tab, str(path))
    return tab


def ref_currents(tab: dict) -> dict[str, float]:
    """Drain currents (uA) at the reference point L=REF_L, |VGS|=|VDS|=REF_VGS (nearest)."""
    out = {}
    j = int(np.argmin(np.abs(tab["vgs"] - REF_VGS)))
    k = int(np.argmin(np.abs(tab["vds"] - REF_VGS)))
    for t in TYPES:
        i = int(np.argmin(np.abs(tab[f"{t}_L"] - REF_L)))
        out[t] = float(tab[f"{t}_id"][k, i, j] * 1e6)
    return out


def skew_label(ref: dict[str, float], tt: dict[str, float], tol: float = 0.05) -> str:
    """'nfet fast, pfet slow' and the like, from reference currents against tt."""
    parts = []
    for t in TYPES:
        r = ref[t] / tt[t]
        parts.append(f"{t} " + ("fast" if r > 1 + tol else "slow" if r < 1 - tol else "typical"))
    return ", ".join(parts)


def write_index(out: Path | None = None) -> dict:
    out = table_dir(out)
    corners = sorted(p.stem for p in out.glob("*.npz"))
    if not corners:
        raise FileNotFoundError(f"no gm/ID tables in {out}")
    tabs = {c: load(c, out) for c in corners}
    refs = {c: ref_currents(tabs[c]) for c in corners}
    idx = {"note": "gm/ID tables written by capshare/sweep.py; currents for one device of "
                   "width W, nf=1; |VGS| swept at each |VDS| of a grid, VSB=0",
           "ref_point": {"L_um": REF_L, "vgs_abs_V": REF_VGS}, "corners": {}}
    for c in corners:
        tab = tabs[c]
        ent = {"file": f"{c}.npz", "section": c, "temp_C": float(tab["temp"]),
               "W_um": float(tab["W"]), "vds_abs_V": [float(x) for x in tab["vds"]],
               "L_um": [float(x) for x in tab["nfet_L"]],
               "ref_id_uA": {t: round(refs[c][t], 3) for t in TYPES}}
        if "tt" in refs:
            ent["measured"] = skew_label(refs[c], refs["tt"])
        idx["corners"][c] = ent
    (out / "index.json").write_text(json.dumps(idx, indent=1) + "\n")
    return idx


def cli(argv) -> int:
    ap = argparse.ArgumentParser(prog="python -m capshare sweep")
    ap.add_argument("--corners", default=",".join(CORNERS))
    ap.add_argument("--out", default=None)
    ap.add_argument("--jobs", type=int, default=1, help="corners run at once (one ngspice process each)")
    a = ap.parse_args(argv)
    corners = [c for c in a.corners.split(",") if c]
    import concurrent.futures as cf
    with cf.ThreadPoolExecutor(max_workers=max(1, a.jobs)) as pool:
        for c, p in zip(corners, pool.map(lambda c: run_corner(c, a.out), corners)):
            print(f"sweep {c}: wrote {p}")
    idx = write_index(a.out)
    for c, e in idx["corners"].items():
        print(f"  {c}: ref id nfet {e['ref_id_uA']['nfet']} uA, pfet {e['ref_id_uA']['pfet']} uA"
              f"  {e.get('measured', '')}")
    return 0
