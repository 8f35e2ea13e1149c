"""Where things live. Every other module takes its paths from here."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("CAPSHARE_BUILD", ROOT / "build"))
SPEC_MD = Path(os.environ.get("CAPSHARE_SPEC_MD",
                              ROOT.parent / "shared" / "specification" / "capshare-specification.md"))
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
