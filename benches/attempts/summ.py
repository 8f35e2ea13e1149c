import sys, re
for f in sys.argv[1:]:
    v = {}
    for l in open(f):
        k, x = l.split(" = "); v[k] = float(x)
    conds = sorted({k.split("_", 1)[1] for k in v if k.startswith("gain_")} | {k.split("_", 1)[1] for k in v if k.startswith("cm0_")})
    print(f)
    print(f"{'cond':18s} {'cm0':>7s} {'cm+':>7s} {'cm-':>7s} {'gain':>6s} {'pm':>6s} {'I_uA':>6s}")
    worst = 0
    for c in conds:
        g = lambda q: v.get(f"{q}_{c}", float('nan'))
        worst = max(worst, abs(g('cmp') - 0.9), abs(g('cmn') - 0.9))
        print(f"{c:18s} {g('cm0'):7.4f} {g('cmp'):7.4f} {g('cmn'):7.4f} {g('gain'):6.2f} {g('pm'):6.2f} {g('i')*1e6:6.1f}")
    print(f"worst |cm-0.9| at |Vod|=0.8: {worst*1000:.1f} mV")
