"""Bench of the recorded CMFB attempts on ota_cmfb_gatepair (reports/attempts-ota_cmfb_gatepair-output_cm.md).

Adapted from the bench that sized the starting design (same servo and AC set-up):
python benches/attempts/bench.py SIZING.yaml --conds tt:27:1.8,fs:-40:1.62,... --run DIR [--mc N --seed S]
One ngspice process per library section (at most 3 at once); per condition: op at Vod=0
(supply current, output CM), AC (gain at 1 Hz, unity-gain frequency, phase margin) with
1 pF from each output to ground, op with the differential servo at Vod=+0.8 and -0.8
(output common mode), plus node voltages and CMFB device currents at each op.
"""
import sys, argparse
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor
sys.path.insert(0, str(__import__("pathlib").Path(__file__).resolve().parents[2]))
from capshare import ngspice, netlist, size

CELL = "ota_cmfb_gatepair"
NODES = ["cmr", "cms", "ct1", "ct2", "foldp", "foldn"]


def deck(sizing, section, conds, mc=0, seed=1, probe=(), inj=0.0):
    tab = size.load_sizing(sizing)
    c = tab["cells"][CELL]
    op = c["operating"]
    sub = netlist.subckt(CELL, tab)
    devs = c["devices"]
    nodes = [n for n in NODES if any(n.upper() in (d["d"], d["s"], d["g"]) for d in devs.values())]
    extra = [n for n in {d[k] for d in devs.values() for k in "ds"} if n.startswith(("CA", "CB", "CS", "CX"))]
    nodes += sorted(set(x.lower() for x in extra) - set(nodes))
    L = [f"* cmfb bench {section}", ngspice.lib_line(section), sub,
         "VDD vdd 0 1.8", "VCMR vcm 0 %g" % op["vocm_V"],
         "IB vdd ib %gu" % op["ibias_uA"],
         "VIC vic 0 %g" % op["vicm_V"],
         "Vtgt vt 0 0",
         "Bsv n1 0 V = 1000*(v(vt) - (v(outp)-v(outn)))",
         "Rf n1 vsvf 1e6", "Cf vsvf 0 1",
         "Vac vsa vsvf dc 0 ac 1",
         "Ep inp vic vsa 0 0.5", "En inn vic vsa 0 -0.5",
         "CLP outp 0 1p", "CLN outn 0 1p",
         "IXP 0 outp dc 0", "IXN 0 outn dc 0",
         f"X1 vdd 0 inp inn outp outn vcm ib {CELL}",
         ".control", "set noaskquit"]
    pv = [f"@m.x1.x{p.lower()}.msky130_fd_pr__{devs[p]['model'][14:]}[{q}]" for p in probe for q in ("id", "vth")]
    probe = [f"{q}_{p}" for p in probe for q in ("id", "vth")]
    if pv:
        L.append("save all " + " ".join(pv))

    def dump(tag):
        b = []
        for n in nodes:
            b += [f"let nv = v(x1.{n})", f'echo "CAPSHARE v_{n}_{tag} = $&nv"']
        for p, v in zip(probe, pv):
            b += [f"let nv = {v}", f'echo "CAPSHARE {p}_{tag} = $&nv"']
        return b

    def block(tag, T, V, ac=True):
        b = [f"option temp={T}", f"alter VDD dc={V}", "alter Vtgt dc=0", "op",
             "let itot = -i(VDD)", f'echo "CAPSHARE i_{tag} = $&itot"',
             "let vcm0 = (v(outp)+v(outn))/2", f'echo "CAPSHARE cm0_{tag} = $&vcm0"']
        b += dump("z_" + tag)
        if ac:
            b += ["ac dec 20 1 10G",
                  "let gdb = db(v(outp)-v(outn))", "let ph = 180/pi*cph(v(outp)-v(outn))",
                  "let g0 = gdb[0]", f'echo "CAPSHARE gain_{tag} = $&g0"',
                  f"meas ac fu_{tag} when gdb=0", f"meas ac ph_{tag} find ph when gdb=0",
                  f'echo "CAPSHARE fu_{tag} = $&fu_{tag}"',
                  f"let pm_{tag} = 180 + ph_{tag}", f'echo "CAPSHARE pm_{tag} = $&pm_{tag}"',
                  "setplot const"]
        for s, v in (("p", 0.8), ("n", -0.8)):
            b += [f"alter Vtgt dc={v}", "op", "let vc = (v(outp)+v(outn))/2",
                  "let vd = v(outp)-v(outn)",
                  f'echo "CAPSHARE cm{s}_{tag} = $&vc"', f'echo "CAPSHARE vod{s}_{tag} = $&vd"']
            b += dump(s + "_" + tag)
            if inj:   # common-mode current of inj uA pushed into each output: CM shift
                b += [f"alter IXP dc={inj}u", f"alter IXN dc={inj}u", "op",
                      "let vc = (v(outp)+v(outn))/2", f'echo "CAPSHARE cmi{s}_{tag} = $&vc"',
                      "alter IXP dc=0", "alter IXN dc=0"]
        if inj:
            b += ["alter Vtgt dc=0", f"alter IXP dc={inj}u", f"alter IXN dc={inj}u", "op",
                  "let vc = (v(outp)+v(outn))/2", f'echo "CAPSHARE cmi0_{tag} = $&vc"',
                  "alter IXP dc=0", "alter IXN dc=0"]
        return b

    if mc:
        L.append(f"setseed {seed}")
        T, V = conds[0]
        for k in range(mc):
            L += ["mc_source"] + block(f"mc{k}", T, V, ac=True)
    else:
        for T, V in conds:
            tag = f"{section}_{T:g}_{V:g}".replace("-", "m").replace(".", "p")
            L += block(tag, T, V)
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("sizing")
    ap.add_argument("--conds", default="tt:27:1.8,fs:-40:1.62,sf:-40:1.62,ss:-40:1.62,ff:125:1.98")
    ap.add_argument("--mc", type=int, default=0)
    ap.add_argument("--seed", type=int, default=8192)
    ap.add_argument("--probe", default="")
    ap.add_argument("--run", required=True)
    ap.add_argument("--inj", type=float, default=0.0, help="CM test current per output, uA (0: none)")
    a = ap.parse_args()
    by = {}
    for c in a.conds.split(","):
        s, T, V = c.split(":")
        by.setdefault(s, []).append((float(T), float(V)))
    probe = [p for p in a.probe.split(",") if p]

    def one(s):
        d = deck(a.sizing, s, by[s], a.mc, a.seed, probe, a.inj)
        return s, ngspice.read_values(ngspice.run(d, Path(a.run) / s, "bench"))

    with ThreadPoolExecutor(3) as ex:
        res = list(ex.map(one, by))
    for s, vals in res:
        for k, v in vals.items():
            print(f"{k} = {v:.6g}")
