"""Builds the sign-off test cell (signoff_cell.tcl) in Magic, one variant per call.

Used by tests/test_signoff.py and tests/test_layoutcheck.py. A build that does not
leave its GDS raises, so a test never runs on a missing or stale layout.
"""
import subprocess
from pathlib import Path

from capshare import signoff

CASES = Path(__file__).resolve().parent
TCL = CASES / "signoff_cell.tcl"
SPICE = CASES / "signoff_cell.spice"
TOP = "signoff_cell"


def build(fault: str, outdir: Path, m1gap=None, probe=None) -> Path:
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    gds = outdir / "signoff_cell.gds"
    gds.unlink(missing_ok=True)
    drv = outdir / "build.tcl"
    lines = [f"set fault {fault}", f"set outdir {{{outdir}}}"]
    if m1gap is not None:
        lines.append(f"set m1gap {m1gap}")
    if probe is not None:
        lines.append(f"set probe {{{probe[0]} {probe[1]}}}")
    lines.append(f"source {{{TCL}}}")
    drv.write_text("\n".join(lines) + "\n")
    p = subprocess.run([signoff._tool("magic"), "-dnull", "-noconsole", "-rcfile",
                        str(signoff.magicrc()), str(drv)], cwd=outdir,
                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, timeout=300)
    log = p.stdout.decode(errors="replace")
    (outdir / "build.log").write_text(log)
    if p.returncode != 0 or "signoff_cell.tcl:" in log or not gds.is_file():
        raise RuntimeError(f"building test cell '{fault}' failed:\n{log[-2000:]}")
    return gds
