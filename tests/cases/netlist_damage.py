"""Damaged copies of a SPICE netlist for the sign-off tests (one device's W or L scaled; two
ports swapped in a .subckt line). Test helpers only: the product has no path that exists
for a planted fault."""
import re
from pathlib import Path

from capshare.signoff import SignoffError


_NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
_SUFFIX = {"": 1.0, "u": 1.0, "um": 1.0}  # values in um (the library sets scale=1u)


def scale_device_param(src, dst, device: str, param: str, factor: float) -> tuple[float, float]:
    """Copy netlist src to dst with `param` (W or L) of instance `device` times factor.

    Handles '+' continuation lines by joining them. Returns (old, new). Raises if the
    device or the parameter is not found exactly once, or the value is not a plain number.
    """
    text = Path(src).read_text()
    lines = _logical_lines_keep(text)
    hits = 0
    old = new = None
    out = []
    for line in lines:
        f = line.split()
        if f and f[0].lower() == device.lower():
            hits += 1
            nf = []
            found = 0
            for tok in f:
                k, eq, v = tok.partition("=")
                if eq and k.lower() == param.lower():
                    m = _NUM.match(v)
                    if not m or m.group(2).lower() not in _SUFFIX:
                        raise SignoffError(f"{device} {param}={v}: not a plain number in um")
                    old = float(m.group(1))
                    new = old * factor
                    tok = f"{k}={new:.6g}"
                    found += 1
                nf.append(tok)
            if found != 1:
                raise SignoffError(f"{device}: parameter {param} found {found} times")
            line = " ".join(nf)
        out.append(line)
    if hits != 1:
        raise SignoffError(f"device {device} found {hits} times in {src}")
    Path(dst).write_text("\n".join(out) + "\n")
    return old, new


def swap_ports(src, dst, subckt: str, a: str, b: str) -> list[str]:
    """Copy netlist src to dst with ports a and b swapped in the `.subckt subckt` line only
    (the body is unchanged, so only the port order differs). Returns the new port list."""
    text = Path(src).read_text()
    lines = _logical_lines_keep(text)
    hits = 0
    out = []
    ports = None
    for line in lines:
        f = line.split()
        if f and f[0].lower() == ".subckt" and len(f) > 1 and f[1].lower() == subckt.lower():
            hits += 1
            if a not in f[2:] or b not in f[2:]:
                raise SignoffError(f".subckt {subckt}: ports {a} and {b} not both present")
            i, j = f.index(a, 2), f.index(b, 2)
            f[i], f[j] = f[j], f[i]
            ports = f[2:]
            line = " ".join(f)
        out.append(line)
    if hits != 1:
        raise SignoffError(f".subckt {subckt} found {hits} times in {src}")
    Path(dst).write_text("\n".join(out) + "\n")
    return ports


def _logical_lines_keep(text: str) -> list[str]:
    """The lines of a netlist with '+' continuations joined and every other line (comments,
    blank lines, indentation) kept as it is, so that a damaged copy differs from its source
    only where it was damaged (capshare.spice.logical_lines drops comments and blanks)."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.lstrip().startswith("+") and out and not out[-1].lstrip().startswith("*"):
            out[-1] += " " + s.lstrip()[1:].strip()
        else:
            out.append(s)
    return out


