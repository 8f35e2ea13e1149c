"""Reading SPICE netlists: continuation lines, tokens, a subcircuit's ports and its element
lines. Every step joins continuation lines through logical_lines here. Not all parsing is
here yet: schematic.read_spice keeps its own stricter device-line check, and the R and C
lines of an extraction are split by pexreduce.parse, pexcheck.fingerprint,
bench._parasitic_nodes and signoff.pex_counts each. Device lines are written by
capshare/netlist.py, and by pexreduce (the reduced netlist) and signoff.wrapped_copy (the
LVS wrapper).

A line that cannot be read raises SpiceError; callers turn it into their own step's error.
"""
from __future__ import annotations

from pathlib import Path


class SpiceError(ValueError):
    pass


def logical_lines(text: str) -> list[str]:
    """The lines of a netlist with '+' continuations joined, stripped; blank and comment
    lines dropped. A continuation with nothing before it raises."""
    out: list[str] = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not out:
                raise SpiceError("a continuation line with no element line before it")
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def tokens(line: str) -> list[str]:
    """A line split on blanks, keeping a quoted 'expression' (with its spaces) whole."""
    out, cur, q = [], "", False
    for ch in line:
        if ch == "'":
            q = not q
            cur += ch
        elif ch.isspace() and not q:
            if cur:
                out.append(cur)
            cur = ""
        else:
            cur += ch
    if q:
        raise SpiceError(f"unclosed quote in {line!r}")
    if cur:
        out.append(cur)
    return out


def subckt(text: str, name: str) -> dict:
    """`.subckt name`'s ports (in order) and its element lines (logical, comments dropped).
    Raises when the subcircuit is absent, repeated or unterminated, or has no port."""
    found, lines, inside, ports = 0, [], False, None
    for line in logical_lines(text):
        f = line.split()
        key = f[0].lower()
        if key == ".subckt" and len(f) >= 2 and f[1].lower() == name.lower():
            found += 1
            inside = True
            ports = [t for t in f[2:] if "=" not in t]
        elif key == ".subckt" and inside:
            raise SpiceError(f".subckt {f[1] if len(f) > 1 else ''} inside .subckt {name}")
        elif key.startswith(".ends") and inside:
            inside = False
        elif inside:
            lines.append(line)
    if found == 0:
        raise SpiceError(f"no .subckt {name}")
    if found > 1:
        raise SpiceError(f".subckt {name} appears {found} times")
    if inside:
        raise SpiceError(f".subckt {name} has no .ends")
    if not ports:
        raise SpiceError(f".subckt {name} has no ports")
    return {"ports": ports, "lines": lines}


def subckt_file(path, name: str) -> dict:
    p = Path(path)
    if not p.is_file():
        raise SpiceError(f"netlist missing: {p}")
    return subckt(p.read_text(errors="replace"), name)


def devices(lines: list[str]) -> list[dict]:
    """The X and M element lines among a subcircuit's lines: name, the nodes before the
    model (the positional tokens but the last), model, and key=value parameters."""
    out = []
    for line in lines:
        tok = tokens(line)
        if tok[0][:1].lower() not in "xm":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        params = dict(t.split("=", 1) for t in tok[1:] if "=" in t)
        if len(pos) < 2:
            raise SpiceError(f"device line without nodes and model: {line!r}")
        out.append({"name": tok[0], "nodes": pos[:-1], "model": pos[-1], "params": params})
    return out
