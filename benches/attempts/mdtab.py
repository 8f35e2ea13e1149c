import sys
def tab(f, order=("tt_27_1p8","fs_m40_1p62","sf_m40_1p62","ss_m40_1p62","ff_125_1p98")):
    v={}
    for l in open(f):
        k,x=l.split(" = "); v[k]=float(x)
    conds=[c for c in order if f"cm0_{c}" in v] or sorted({k.split("_",1)[1] for k in v if k.startswith("cm0_")})
    out=["| condition | CM at Vod=0 (V) | CM at Vod=+0.8 (V) | CM at Vod=-0.8 (V) | gain (dB) | PM (deg) | supply current (uA) |","|---|---|---|---|---|---|---|"]
    w=0; wc=None
    for c in conds:
        g=lambda q: v[f"{q}_{c}"]
        e=max(abs(g('cmp')-0.9),abs(g('cmn')-0.9))
        if e>w: w,wc=e,c
        out.append(f"| {c.replace('_',' ').replace('m40','-40').replace('1p62','1.62 V').replace('1p8','1.8 V').replace('1p98','1.98 V').replace(' 27',' 27 C').replace(' -40',' -40 C').replace(' 125',' 125 C')} | {g('cm0'):.3f} | {g('cmp'):.3f} | {g('cmn'):.3f} | {g('gain'):.1f} | {g('pm'):.1f} | {g('i')*1e6:.0f} |")
    out.append(f"\nWorst |CM - 0.9 V| at |Vod| = 0.8 V: {w*1000:.0f} mV ({wc}).")
    return "\n".join(out)
for f in sys.argv[1:]:
    print("###", f); print(tab(f)); print()
