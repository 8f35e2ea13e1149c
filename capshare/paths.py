"""Where things live. Every other module takes its paths from here."""
import datetime as _dt
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("CAPSHARE_BUILD", ROOT / "build"))
_SPEC_REL = Path("shared") / "specification" / "capshare-specification.md"


def _origin_dir(root: Path) -> Path | None:
    """The local folder a clone at root was made from (its git remote 'origin', read from
    .git/config), or None when there is no such remote or it is not a local folder."""
    cfg = root / ".git" / "config"
    if not cfg.is_file():
        return None
    section = None
    for line in cfg.read_text(errors="replace").splitlines():
        s = line.strip()
        if s.startswith("["):
            section = s
        elif section == '[remote "origin"]' and s.split("=", 1)[0].strip() == "url" and "=" in s:
            url = s.split("=", 1)[1].strip()
            if url.startswith("file://"):
                url = url[len("file://"):]
            if not url or "://" in url or (":" in url.split("/", 1)[0]):
                return None  # a remote host, not a local folder
            d = Path(url)
            d = d if d.is_absolute() else (root / d)
            return d.resolve() if d.is_dir() else None
    return None


def _find_spec_md(root: Path = ROOT) -> Path:
    """The specification's text: $CAPSHARE_SPEC_MD, else shared/ beside the project's root
    or beside a folder above it (the workplace keeps shared/ beside the project), else the
    same beside the folder the clone was made from (a CI clone in a temporary folder). The
    first candidate is returned when none exists, so that a check reading it fails on a
    missing file, never skips."""
    if os.environ.get("CAPSHARE_SPEC_MD"):
        return Path(os.environ["CAPSHARE_SPEC_MD"])
    cands = [p / _SPEC_REL for p in root.parents]
    origin = _origin_dir(root)
    if origin is not None:
        cands += [p / _SPEC_REL for p in origin.parents]
    for c in cands:
        if c.is_file():
            return c
    return cands[0]


SPEC_MD = _find_spec_md()
SPEC_YAML = ROOT / "spec" / "specification.yaml"
CHOICES = ROOT / "design" / "choices.yaml"
SIZING = ROOT / "design" / "sizing.yaml"
REPORTS = ROOT / "reports"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
PDK = os.environ.get("PDK", "sky130A")


def pdk_dir() -> Path:
    return PDK_ROOT / PDK


def model_lib() -> Path:
    """The combined sky130 model library (loads several times faster than libs.tech/ngspice's)."""
    return pdk_dir() / "libs.tech" / "combined" / "sky130.lib.spice"


def cell_build(cell: str) -> Path:
    return BUILD / cell


def rel(p) -> str:
    """A path as written into results and reports: relative to the project's root when it
    lies inside it (as every build output does), else as given."""
    p = Path(p)
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def run_stamp() -> str:
    """The run id of this invocation: $CAPSHARE_RUN when set (make sets one per command, so
    every stage, bench and time-table row of a run share it), else the UTC time."""
    return os.environ.get("CAPSHARE_RUN") or _dt.datetime.now(_dt.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
