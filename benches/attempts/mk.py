"""Write choices copies for the CMFB attempts and size them (the record of the output common-mode attempts; outputs go to build/cmfb/).

python benches/attempts/mk.py NAME   -> build/cmfb/ch_NAME.yaml (choices copy) and sz_NAME.yaml
(sized with `python -m capshare size --choices ch_NAME.yaml --out sz_NAME.yaml`).
"""
import copy, subprocess, sys
from pathlib import Path
import yaml

ROOT = Path(__file__).resolve().parents[2]
HERE = ROOT / "build/cmfb"
CELL = "ota_cmfb_gatepair"
N, P = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"


def dev(model, d, g, s, b, role, l, group, nf=1, m=1, **kw):
    x = {"model": model, "d": d, "g": g, "s": s, "b": b, "role": role, "l": l}
    x.update(kw)
    x.update({"nf": nf, "m": m, "group": group})
    return x


def split_top(dv, fixed=60.0, ctl=20.0):
    """Top sources split: fixed part from the bias chain (VBP1) plus a CMFB-controlled part."""
    for a, fold in (("M4", "FOLDN"), ("M5", "FOLDP")):
        dv[a] = dev(P, fold, "VBP1", "VDD", "VDD", "top current source, fixed part (bias chain)",
                    1.0, "ptop", nf=4, m=2, gm_id=12, id_uA=fixed, vds=0.3)
        dv[a + "C"] = dev(P, fold, "CMR", "VDD", "VDD", "top current source, CMFB-controlled part",
                          0.5, "ptop", nf=2, m=1, gm_id=12, id_uA=ctl, vds=0.3)


def pairs(dv, gm_id=12, l=1.0, i_tail=20.0, nf=1, m=2):
    for k in ("M12", "M13", "M14", "M15"):
        dv[k].update(gm_id=gm_id, l=l, id_uA=i_tail / 2, nf=nf, m=m)
    for k in ("M16", "M17"):
        dv[k]["id_uA"] = i_tail
    for k in ("M18", "M19"):
        dv[k]["id_uA"] = i_tail


def degenerate(dv, i_tail=20.0, gm_id=18, l=1.0, rw=0.42, rl=4.0, rgate="VDD", nf=1, m=2, bodytie=0):
    """Split tails, one triode nfet between the two sources of each pair."""
    for pa, (o, r, t) in {"A": ("M12", "M13", "M16"), "B": ("M14", "M15", "M17")}.items():
        so, sr = f"C{pa}O", f"C{pa}R"
        dv[o].update(s=so, gm_id=gm_id, l=l, id_uA=i_tail / 2, nf=int(nf), m=int(m))
        dv[r].update(s=sr, gm_id=gm_id, l=l, id_uA=i_tail / 2, nf=int(nf), m=int(m))
        if bodytie:   # body on its own source: needs an isolated p-well (deep n-well) in layout
            dv[o]["b"], dv[r]["b"] = so, sr
        base = dict(dv[t])
        dv[t] = dict(base, d=so, id_uA=i_tail / 2, role=f"CMFB pair {pa} tail, output side", nf=2, m=1)
        dv[t + "B"] = dict(base, d=sr, id_uA=i_tail / 2, role=f"CMFB pair {pa} tail, reference side", nf=2, m=1)
        dv["MR" + pa] = dev(N, so, rgate, sr, "VSS", f"CMFB pair {pa} degeneration (triode)", rl,
                            "cmfb", nf=1, m=1, w=rw)
    for k in ("M18", "M19"):
        dv[k]["id_uA"] = i_tail


def variant(name):
    ch = yaml.safe_load((ROOT / "design/choices.yaml").read_text())
    c = ch["cells"][CELL]
    dv = c["devices"]
    if name == "a1a":      # split 60/20, pairs unchanged
        split_top(dv)
    elif name == "a1b":    # split 60/20, pairs gm/ID 9
        split_top(dv); pairs(dv, gm_id=9)
    elif name == "a1c":    # no split; top at 80 uA (balance), pairs gm/ID 9
        for a in ("M4", "M5"):
            dv[a]["id_uA"] = 80
        pairs(dv, gm_id=9)
    elif name == "a1d":    # no split; top at 80 uA (balance), pairs unchanged
        for a in ("M4", "M5"):
            dv[a]["id_uA"] = 80
    elif name.startswith("a1x"):   # a1x_top=89_fixed=0_gmid=12_itail=20_l=1
        args = {k: float(v) for k, v in (a.split("=") for a in name.split("_")[1:])}
        top, fixed = args.get("top", 85), args.get("fixed", 0)
        if fixed:
            split_top(dv, fixed=fixed, ctl=top - fixed)
        else:
            for a in ("M4", "M5"):
                dv[a]["id_uA"] = top
        pairs(dv, gm_id=args.get("gmid", 12), l=args.get("l", 1.0), i_tail=args.get("itail", 20))
    elif name.startswith(("a2", "a3")):
        args = dict(a.split("=") for a in name.split(",")[1:])
        split_ = args.pop("split", "0") == "1"
        top = float(args.pop("top", 89))
        kw = {k: (v if k == "rgate" else float(v)) for k, v in args.items()}
        if split_:
            split_top(dv)
        else:
            for a in ("M4", "M5"):
                dv[a]["id_uA"] = top
        degenerate(dv, **kw)
    else:
        raise SystemExit(f"unknown variant {name}")
    return ch


if __name__ == "__main__":
    name = sys.argv[1]
    chp, szp = HERE / f"ch_{name}.yaml", HERE / f"sz_{name}.yaml"
    chp.write_text(yaml.safe_dump(variant(name), sort_keys=False, width=140))
    r = subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "capshare", "size", "--choices", str(chp),
                        "--out", str(szp)], cwd=ROOT, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin:/usr/local/bin"},
                       capture_output=True, text=True)
    print(r.stdout[-1500:], r.stderr[-1500:])
    sys.exit(r.returncode)
