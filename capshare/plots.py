"""The datasheet's pictures, drawn with matplotlib from the bench results the judge reads.

- <cell>-vocm.png: the output common mode against the differential output at every PVT
  condition of the set, one panel per view: the servo's three points (Vod = -0.8 V, 0,
  +0.8 V) joined per condition, coloured by corner, with the specification's window.
- <cell>-mc.png: the Monte Carlo histogram of the output common-mode error (the row's
  figure less the window's centre, in mV) per view, with the window's edges.

- <cell>-schematic.png: the xschem drawing (the schematic step's SVG, exported with a
  white background), rendered to PNG with rsvg-convert (Debian's librsvg2-bin).

Each picture is small (a PNG of some tens of kB) and written beside the datasheet.
"""
from __future__ import annotations

from pathlib import Path

CORNER_COLOUR = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:orange",
                 "fs": "tab:purple"}
VIEW_TITLE = {"sch": "schematic", "pex": "extracted (R+C)"}


class PlotError(RuntimeError):
    pass


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def schematic_picture(cell: str, svg: Path, out_dir: Path, timeout: float = 120.0) -> Path:
    """The schematic step's SVG of a cell rendered to <cell>-schematic.png in out_dir."""
    import shutil
    import subprocess
    svg = Path(svg)
    if not svg.is_file():
        raise PlotError(f"no schematic picture {svg} (the schematic step exports it)")
    exe = shutil.which("rsvg-convert")
    if not exe:
        raise PlotError("rsvg-convert not found on PATH (Debian package librsvg2-bin)")
    out = Path(out_dir) / f"{cell}-schematic.png"
    out.unlink(missing_ok=True)
    try:
        p = subprocess.run([exe, "-b", "white", "-z", "1.2", str(svg), "-o", str(out)],
                           capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise PlotError(f"rsvg-convert did not run: {exc}") from exc
    if p.returncode != 0 or not out.is_file() or out.stat().st_size == 0:
        raise PlotError(f"rsvg-convert failed on {svg}: {p.stderr.strip()[-300:]}")
    return out


def cm_curves(res: dict, vodpk: float) -> list[dict]:
    """Per PVT condition: corner, name and the (Vod, output CM) points of the three servo
    points that were reached."""
    out = []
    for c in res.get("conditions") or []:
        f, op = c.get("figures") or {}, c.get("operating") or {}
        pts = []
        for vod, v in ((-vodpk, f.get("vocm_neg_V")), (0.0, op.get("voc0_V")), (vodpk, f.get("vocm_pos_V"))):
            if isinstance(v, (int, float)):
                pts.append((vod, v))
        if len(pts) < 2:
            raise PlotError(f"condition {c.get('name')}: fewer than two output common-mode points")
        out.append({"name": c["name"], "corner": c["corner"], "points": pts})
    if not out:
        raise PlotError("no PVT condition to plot")
    return out


def mc_errors_mV(res: dict, centre: float) -> list[float]:
    m = res.get("monte_carlo") or {}
    vals = [s["figures"]["vocm_V"] for s in m.get("samples") or []
            if isinstance((s.get("figures") or {}).get("vocm_V"), (int, float))]
    if not vals:
        raise PlotError("no Monte Carlo output common mode to plot")
    return [1e3 * (v - centre) for v in vals]


def draw(cell: str, results_by_view: dict, spec: dict, out_dir: Path) -> list[Path]:
    """Write the two pictures of a cell into out_dir; return their paths."""
    row = next((r for r in spec["rows"] if r["id"] == "output_cm"), None)
    if row is None:
        raise PlotError("the table has no output_cm row")
    centre, half, vodpk = row["limit"]["centre"], row["limit"]["halfwidth"], row["vod_V"]
    views = [v for v in ("sch", "pex") if results_by_view.get(v) is not None]
    if not views:
        raise PlotError("no view has results")
    plt = _plt()
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths_out = []

    fig, axes = plt.subplots(1, len(views), figsize=(4.2 * len(views), 3.4), sharey=True, squeeze=False)
    for ax, v in zip(axes[0], views):
        res = results_by_view[v]
        for c in cm_curves(res, vodpk):
            xs, ys = zip(*c["points"])
            ax.plot(xs, ys, "-o", ms=2.5, lw=0.8, alpha=0.7, color=CORNER_COLOUR.get(c["corner"], "grey"))
        ax.axhspan(centre - half, centre + half, color="0.85", zorder=0)
        ax.set_title(f"{VIEW_TITLE[v]}, set {res.get('set')}", fontsize=9)
        ax.set_xlabel("Vod (V)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, lw=0.3)
    axes[0][0].set_ylabel("output common mode (V)", fontsize=8)
    for k, col in CORNER_COLOUR.items():
        axes[0][-1].plot([], [], color=col, label=k)
    axes[0][-1].legend(fontsize=7, loc="lower center", ncol=5, frameon=False)
    fig.suptitle(f"{cell}: output common mode against Vod, every condition "
                 f"(grey: {centre:g} V +- {1e3 * half:g} mV)", fontsize=9)
    fig.tight_layout()
    p = out_dir / f"{cell}-vocm.png"
    fig.savefig(p, dpi=90)
    plt.close(fig)
    paths_out.append(p)

    fig, axes = plt.subplots(1, len(views), figsize=(4.2 * len(views), 3.0), sharey=True, squeeze=False)
    for ax, v in zip(axes[0], views):
        res = results_by_view[v]
        err = mc_errors_mV(res, centre)
        ax.hist(err, bins=16, color="tab:blue", alpha=0.8)
        for x in (-1e3 * half, 1e3 * half):
            ax.axvline(x, color="tab:red", lw=0.8)
        m = res.get("monte_carlo") or {}
        ax.set_title(f"{VIEW_TITLE[v]}: {len(err)} samples, seed {m.get('seed')}", fontsize=9)
        ax.set_xlabel(f"output common mode - {centre:g} V at |Vod| = {vodpk:g} V (mV)", fontsize=8)
        ax.tick_params(labelsize=7)
    axes[0][0].set_ylabel("samples", fontsize=8)
    fig.suptitle(f"{cell}: Monte Carlo of the output common-mode error (red: the window)", fontsize=9)
    fig.tight_layout()
    p = out_dir / f"{cell}-mc.png"
    fig.savefig(p, dpi=90)
    plt.close(fig)
    paths_out.append(p)
    return paths_out
