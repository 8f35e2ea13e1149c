# ota_cmfb_gatepair: three recorded attempts at the output common-mode row

Cell: `ota_cmfb_gatepair`, the folded-cascode fully differential OTA with CMFB variant (b), two
gate-driven differential pairs (capshare specification, Requirements item 1). Each attempt stays
in variant (b): two gate-driven nfet_01v8 differential pairs sense the outputs against VCM, with
nfet_01v8 / pfet_01v8 only. None uses a resistor or a switched capacitor.

## The row and its limit

The capshare specification, Requirements item 2 (binding rows for each variant) gives: *output common mode
within 0.9 V +- 40 mV at |Vod| = 0.8 V over corners and a 40-run fixed-seed Monte Carlo*.
The specification's paragraph on CI says a binding row may stand unmet at a release only when
"analysis and three recorded attempts show [it] out of reach". The row stays printed as unmet with
the best figure reached. This file is that record. The limit is the specification's, and no
attempt eases it.

**Result:** no attempt meets the row. The best worst-case figure is **191 mV** from 0.9 V
(attempt 2, degenerated sense pairs). The starting design's is 352 mV. The analysis below shows
why variant (b) with VCM = 0.9 V cannot reach +-40 mV at +-0.4 V per output on this kit's devices.

Attempts recorded: 3. Best figure reached: 191 mV from 0.9 V at |Vod| = 0.8 V (attempt 2, degenerated sense pairs, not adopted).

**Decision:** the design keeps attempt 0. Attempt 2 narrows the full-swing error from 352 mV to
191 mV but still misses the row by far, adds four devices, and moves the output CM at Vod = 0 up
to 0.988 V (attempt 0 keeps it within 0.867 to 0.903 V over the same conditions), which would
cost the integrator its common-mode range in normal operation. The row stays on the list of
unmet figures with both figures.

## What was run (bench and commands)

The bench of these attempts, `benches/attempts/bench.py`, is adapted from the bench that sized the
starting design (same servo and AC set-up); it is separate from the datasheet's benches
(`benches/ota_*.spice`), and its run folders under `build/cmfb/` are not committed. The
set-up: IBIAS = 10 uA drawn from VDD, VCM = 0.9 V, input common mode 1.0 V, and 1 pF from each
output to ground. Each library section runs in one ngspice process, one thread each, at most 3
processes at once. For each condition it runs:
- `op` at Vod = 0: supply current (`-i(VDD)`, which includes the 10 uA IBIAS) and the output CM;
- `ac` 1 Hz to 10 GHz: differential gain at 1 Hz, and phase margin at the unity-gain frequency;
- `op` with a differential servo (a behavioural source around the OTA, closed through 1 MOhm / 1 F)
  that holds Vod = +0.8 V and then -0.8 V: the output CM (OUTP+OUTN)/2;
- node voltages and the CMFB devices' `id` and `vth` at each op.

The "five conditions" below are tt 27 C 1.8 V; fs -40 C 1.62 V; sf -40 C 1.62 V; ss -40 C 1.62 V;
and ff 125 C 1.98 V. The section names follow the kit's combined library. As the toolchain facts
note measured (section "ngspice with sky130A"), `sf` there means nfet fast and pfet slow, and `fs`
means nfet slow and pfet fast.

Commands, all from the project root:
```
# make a choices copy and size it (calls: python -m capshare size --choices ch_NAME.yaml --out sz_NAME.yaml)
PYTHONPATH=. .venv/bin/python benches/attempts/mk.py NAME
# bench at the five conditions -> build/cmfb/res_NAME.txt, run folder build/cmfb/run_NAME/<section>/
benches/attempts/run.sh NAME
#   = PYTHONPATH=. .venv/bin/python benches/attempts/bench.py build/cmfb/sz_NAME.yaml \
#       --probe M12,M13,M14,M15,M16,M17 --run build/cmfb/run_NAME > build/cmfb/res_NAME.txt
.venv/bin/python benches/attempts/summ.py build/cmfb/res_NAME.txt      # table and worst figure
```
Notes on the commands:
- Attempt 0 used the design's own table: `bench.py design/sizing.yaml --probe M12,...,M17,M4,M5 --run build/cmfb/run_a0 > build/cmfb/a0.txt`.
- The runs of attempt 0 and of the first attempt-1 runs were made before `bench.py` gained its `vth` probe and its `--inj` option. The figures those runs print are computed in the same way.
- The underscore names `a2_rl=N` come from an earlier argument form of `mk.py`. The same choices now come from `a2,rl=N,top=89`; a regenerated `sz_a2,rl=2,top=89.yaml` was compared with `diff` and is identical.

## Analysis: why the row is hard at 1.8 V with +-0.4 V per output

**What the CMFB controls.** In variant (b), pair A (M12 on OUTP, M13 on VCM) and pair B (M14 on
OUTN, M15 on VCM) each have their own tail. M13 and M15 feed CMR, whose diode M19 is mirrored by
the top sources M4/M5. The loop therefore settles where I_CMR = I(M13) + I(M15) equals the current
I_need that makes M4 + M5 match the input tail plus the cascode sinks. At |Vod| = 0.8 V with the
output CM at 0.9 V + c, pair A sees x = +0.4 V + c and pair B sees x = -0.4 V + c.

**Headroom arithmetic with measured thresholds.** The measured Vth of the CMFB nfets is:

| CMFB nfet | tt 27 C | sf -40 C | ss -40 C | fs -40 C | ff 125 C | run |
|---|---|---|---|---|---|---|
| L = 1 um, body at VSS (VSB 0.16 to 0.28 V) | 0.640 V | 0.668 V | 0.703 V | 0.715 V | 0.553 V | attempt 2 |
| L = 2 um, body tied to source | 0.549 V | 0.594 V | 0.636 V | 0.648 V | 0.429 V | attempt 3 |

The reference-side source node sits at 0.156 V (fs -40 C) to 0.275 V (ff 125 C) at Vod = 0 in
attempt 2. In the starting design the tail node sits at 0.077 to 0.18 V, so the tails already run
near triode at the cold corners.

- **Low output (0.5 V).** An nfet gated at 0.5 V conducts only when its source is below
  0.5 - Vth: -0.14 V at tt 27 C, -0.17 to -0.21 V at -40 C. A tail sink needs about +0.1 V.
  The sense device on the low output is therefore off. At Vod = +0.8 V, I(M14) measured
  0.11 uA at tt 27 C and 18 pA at fs -40 C (attempt 2). Pair B is fully steered: all its tail
  goes to CMR, whatever c is. Its downward linear range is about VCM - Vth - Vdsat(tail) - a few
  n·UT. That is roughly 0.9 - (0.64 to 0.72) - 0.1, so **0.1 to 0.16 V, against the 0.4 V
  needed**. Only near ff 125 C, or where the CM has already risen, does it conduct (2.6 to 2.8 uA).
- **High output (1.3 V).** For plain pairs, the range (about sqrt(2)·Vov) would reach 0.4 V only
  with Vov of about 0.28 V. That needs VGS of about 0.64 + 0.28 = 0.92 V at balance, putting the
  tail node at about -0.02 V: not possible. Degeneration (attempt 2) widens this upward range,
  because the sources can rise. It cannot widen the downward range, because ground limits the
  sources.
- **Consequence: a dead band.** When both pairs are fully steered, I_CMR equals pair B's tail
  current for every c, and the CM loop has no gain. The CM drifts to an edge of the band, where one
  pair becomes linear again:
  - lower edge: CM ≈ 0.5 V + x_up;
  - upper edge: CM ≈ 1.3 V - x_down.

  Which edge it reaches depends on the sign of a few-percent difference between I_need and pair B's
  saturated current. That difference comes from the CMFB offset at balance, pair B's tail going
  into triode, and the top sources' Vds at the high output, and its sign changes over corners. The
  measurements agree:
  - starting design, tt 27 C: CM 0.640 V, so OUTP = 1.04 V and x_up ≈ 0.14 V;
  - attempt 2, sf -40 C 1.62 V: CM 1.091 V, so OUTN = 0.69 V and x_down ≈ 0.21 V.

  The band's half-width is 0.4 V - x. Meeting +-40 mV would need x ≥ 0.36 V in both
  directions. The downward x is capped near 0.1 to 0.2 V by Vth plus the tail's headroom.
- **The landing point still has loop gain; the error is its location.** A common-mode test current
  of 0.5 uA was pushed into each output (`bench.py --inj 0.5`; runs `build/cmfb/run_inj_*`).
  - Starting design at tt 27 C: the CM moved 1.2 mV at Vod = 0 and 3.3 mV at |Vod| = 0.8 V.
  - Attempt 2 at tt 27 C: 2.4 mV and 8.3 mV.

  So the loop does hold the CM at the point where it lands. The error comes from where that point
  lies, which is the edge of the dead band. Small-signal loop gain at full swing does not help.
- **Complementary (pmos) sense: analysed, not simulated.**
  - A pfet_01v8 pair compared against VCM = 0.9 V needs its sources at or above
    0.9 + |Vth| + Vov. The |Vth| at L = 1 um, VSB = 0, 27 C from the project's gm/ID tables is
    0.978 V (fs), 1.022 V (tt) and 1.066 V (sf), and higher at -40 C. That puts the sources at
    about 2.0 to 2.1 V, above VDD = 1.62 V, which also has to leave room for a tail. The reference
    side of a pmos pair never conducts.
  - A pmos device can sense only a low output, and only barely: |VGS| ≈ 1.62 - 0.1 - 0.5 = 1.02 V,
    which is at threshold.
  - Two pairs, one nmos and one pmos, would each see one polarity of one output. For Vod = -0.8 V
    (OUTP low, OUTN high) neither would conduct. Covering both signs needs four pairs, which is
    no longer variant (b).
  - For these reasons the complementary arrangement was not built, and attempt 3 instead lowers the
    nfet threshold.
- **Isolated p-well.** The kit's Magic technology defines a deep n-well layer (`dnwell`) and an
  isolated-substrate type (`isosub`); this was read in the tech file. An nfet whose body is tied to
  its source is therefore possible in principle. It was **not** drawn, extracted or run through LVS
  here. Attempt 3 simulates it and shows that it is not enough.

## Attempt 0: the starting design (design/choices.yaml as found)

The starting design uses plain pairs: M12 to M15 at L = 1 um, gm/ID 12, 10 uA each, m = 2; tails
M16/M17 at 20 uA on IBIAS; M18/M19 at 20 uA; and M4/M5 at 85 uA, all controlled from CMR.
Run: `build/cmfb/run_a0`.

| condition | CM at Vod=0 (V) | CM at Vod=+0.8 (V) | CM at Vod=-0.8 (V) | gain (dB) | PM (deg) | supply current (uA) |
|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 0.892 | 0.640 | 0.640 | 68.9 | 77.3 | 251 |
| fs -40 C 1.62 V | 0.867 | 0.548 | 0.548 | 68.0 | 77.1 | 247 |
| sf -40 C 1.62 V | 0.891 | 0.635 | 0.635 | 67.8 | 76.6 | 247 |
| ss -40 C 1.62 V | 0.872 | 0.563 | 0.563 | 68.1 | 76.7 | 249 |
| ff 125 C 1.98 V | 0.903 | 0.729 | 0.729 | 68.5 | 78.1 | 257 |

Worst: 352 mV (fs -40 C 1.62 V, CM 0.548 V). The operating point at balance shows an offset: the
loop needs I(M13) = 10.44 uA against I(M12) = 9.49 uA at tt, because 85 uA x (20.9/20) is what the
top sources must carry. The tails are near triode at -40 C: the tail node is at 0.077 V (fs) and
0.086 V (ss).

## Attempt 1: where the CMFB controls, balance, and pair sizing

**Change.** Three things were tried:
1. Centre the CMFB operating point, so that the pairs split their tails evenly at Vod = 0:
   M4/M5 at 89 uA (measured need 85.85 uA at I_CMR = 20.9 uA).
2. Split the top sources into a fixed part mirrored from the bias chain (VBP1: pfet L = 1 um,
   gm/ID 12, like MB2) and a CMFB-controlled part on CMR. The CMFB then has to correct only a
   fraction, and its pairs can carry a larger share of the decision.
3. Re-size the sense pairs for the widest range that the tails' headroom allows (gm/ID 9 and 15).

**Reasoning.** Fixing the offset and the control point should keep the full-swing equilibrium near
balance, and a smaller controlled share should make the error smaller.

**Variants run** (choices `build/cmfb/ch_NAME.yaml`, runs `build/cmfb/run_NAME`):

| NAME | change | worst at \|Vod\|=0.8 | note |
|---|---|---|---|
| a1a | split: 60 uA fixed (VBP1) + 20 uA CMR, pairs unchanged | 450 mV | at fs/ss -40 C the CM at Vod=0 is 0.11 to 0.12 V and the gain 20 to 23 dB: the fixed part plus 20 uA cannot match the sinks at cold corners |
| a1b | split 60/20, pairs gm/ID 9 | 494 mV | tails crushed, loop lost at 4 of 5 conditions (CM at Vod=0 0.05 to 0.13 V) |
| a1c | top 80 uA, pairs gm/ID 9 | 500 mV | tails crushed at fs/ss -40 C: CM at Vod=0 0.046 and 0.065 V, gain 10 to 12 dB |
| a1d | top 80 uA | 371 mV | offset made worse (the top needs about 86 uA) |
| a1x_top=89 | top 89 uA (balanced) | 337 mV | CM at Vod=0 0.876 to 0.912 V; full swing 0.563 to 0.789 V |
| a1x_top=89_fixed=45 | split 45 fixed + 44 CMR | 365 mV | |
| **a1x_top=89_gmid=15** | top 89 uA, pairs gm/ID 15 (lower VGS, more tail headroom) | **288 mV** | best of attempt 1; spans 0.612 V (fs) to 1.103 V (ff) |

Best of attempt 1 (`a1x_top=89_gmid=15`):

| condition | CM at Vod=0 (V) | CM at Vod=+0.8 (V) | CM at Vod=-0.8 (V) | gain (dB) | PM (deg) | supply current (uA) |
|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 0.905 | 0.874 | 0.874 | 69.0 | 77.3 | 253 |
| fs -40 C 1.62 V | 0.894 | 0.612 | 0.612 | 68.0 | 77.1 | 251 |
| sf -40 C 1.62 V | 0.902 | 0.747 | 0.747 | 67.8 | 76.7 | 248 |
| ss -40 C 1.62 V | 0.895 | 0.626 | 0.626 | 68.1 | 76.7 | 252 |
| ff 125 C 1.98 V | 0.913 | 1.103 | 1.103 | 68.6 | 78.1 | 258 |

**Result.**
- Centring the operating point moves the tt figure to within 26 mV.
- At the other corners the CM lands on either edge of the dead band: 0.61 V, or 1.10 V at ff
  125 C. The error is the dead band, and this attempt does not shrink it.
- Splitting the top sources made the CM worse: the fixed part does not track the nmos sinks at
  -40 C / 1.62 V, and the smaller controlled part cannot make up the difference.
- Moving the control to the bottom sinks was not simulated. It would need one more mirror (one
  more pole), and it leaves the sense pairs, whose range causes the error, unchanged.

## Attempt 2: degenerated sense pairs (split tails, triode nfet between the sources)

**Change.** Each pair gets split tails, and one triode nfet sits between the two sources:
- pair A: M16 (to CAO) and M16B (to CAR), 10 uA each on IBIAS (L = 1 um, gm/ID 15), with MRA
  (nfet W = 0.42 um, L = `rl` um, gate at VDD) from CAO to CAR;
- pair B: the same, with M17, M17B, CBO, CBR and MRB;
- sense devices at L = 1 um, gm/ID 18, 10 uA each, m = 2;
- M18/M19 at 20 uA; M4/M5 at `top` uA, controlled from CMR.

Variants: rl = 1, 2, 4, 8 and top = 86, 89, 92.

**Reasoning.** Degeneration makes the linear range I·R rather than the overdrive, so the pairs can
stay linear at +-0.4 V without a large VGS that would crush the tails.

| NAME | worst at \|Vod\|=0.8 | range of CM at \|Vod\|=0.8 over the 5 conditions |
|---|---|---|
| a2_rl=8 (top 89) | 222 mV | 0.679 to 1.122 V |
| a2_rl=4 (top 89) | 203 mV | 0.697 to 1.076 V |
| a2_rl=2 (top 89) | 201 mV | 0.699 to 1.075 V |
| a2,rl=1 (top 89) | 211 mV | 0.689 to 1.063 V |
| a2,rl=2,top=86 | 232 mV | 0.668 to 1.049 V |
| **a2,rl=2,top=92** | **191 mV** | 0.728 to 1.091 V |

Best of attempt 2 (`a2,rl=2,top=92`, run `build/cmfb/run_a2,rl=2,top=92`):

| condition | CM at Vod=0 (V) | CM at Vod=+0.8 (V) | CM at Vod=-0.8 (V) | gain (dB) | PM (deg) | supply current (uA) |
|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 0.935 | 0.901 | 0.901 | 68.9 | 77.2 | 254 |
| fs -40 C 1.62 V | 0.903 | 0.728 | 0.728 | 68.0 | 77.0 | 252 |
| sf -40 C 1.62 V | 0.920 | 1.091 | 1.091 | 67.8 | 76.7 | 249 |
| ss -40 C 1.62 V | 0.907 | 0.771 | 0.771 | 68.1 | 76.7 | 253 |
| ff 125 C 1.98 V | 0.964 | 0.996 | 0.996 | 68.5 | 78.1 | 259 |

**Wider grid.** The same table was run on 25 conditions: tt/ss/ff/sf/fs, each at 27 C 1.8 V,
-40 C 1.62 V, -40 C 1.98 V, 125 C 1.62 V and 125 C 1.98 V.
- Command: `bench.py "build/cmfb/sz_a2,rl=2,top=92.yaml" --conds <25> --run build/cmfb/run_grid_a2best`.
- Worst CM at |Vod| = 0.8 V: **191 mV**. The CM at full swing lies between 0.710 V (fs -40 C 1.98 V) and 1.091 V (sf -40 C 1.62 V).
- Gain: at least 64.8 dB (sf 125 C 1.62 V).
- Phase margin: at least 76.7 deg.
- Supply current: at most 264 uA (ss 125 C 1.98 V).
- CM at Vod = 0: 0.903 to 0.988 V (sf 125 C 1.62 V). This is **worse** than attempt 0, because the degenerated pairs have less gm at balance.

**Ten-sample Monte Carlo**, tt_mm at 27 C 1.8 V, `setseed 8192` once and then `mc_source` before
each sample. Command: `bench.py ... --conds tt_mm:27:1.8 --mc 10 --seed 8192 --run build/cmfb/run_mc_a2best`.
- CM at Vod = +0.8 V: 0.854 to 0.965 V.
- CM at Vod = -0.8 V: 0.858 to 0.967 V.
- CM at Vod = 0: 0.922 to 0.955 V.
- Gain 68.6 to 69.0 dB, PM 77.1 to 77.3 deg, current 248 to 262 uA.
- Even at tt, mismatch moves the full-swing CM by up to 67 mV.

**Result.**
- The lower edge of the band rises from 0.55 to 0.73 V, because degeneration widens x_up.
- The upper edge stays near 1.09 V, because x_down is still capped by Vth plus the tail's
  headroom. The operating points confirm this: at Vod = +0.8 V, pair B's output-side tail is in
  triode (CBO at 0.035 to 0.091 V, M17 passing 5.5 to 8.8 uA of 10 uA), and M14 is off at the cold
  corners.
- The two edges' heights follow the nfet/pfet skew (sf high, fs low) in every variant.

## Attempt 3: lower threshold (body tied to source), deep weak inversion, long L, degeneration

**Change.** This is attempt 2's structure with:
- the sense devices' body tied to each device's own source (VSB = 0, which needs an isolated
  p-well in a deep n-well in layout; see the analysis);
- long L (1, 2 or 4 um) and gm/ID 22 to 24 (weak inversion, so VGS of 0.49 to 0.56 V in the
  gm/ID table), which lifts the reference-side source;
- 10 uA per pair (5 uA per side), with degeneration rl = 4 or 8; M4/M5 at 89 uA, M18/M19 at 10 uA.

**Reasoning.** The analysis says the downward range x_down is what limits the CM. Lowering Vth and
VGS is the only lever on x_down inside variant (b).

| NAME | worst at \|Vod\|=0.8 | range of CM at \|Vod\|=0.8 |
|---|---|---|
| a3,bodytie=1,gm_id=24,l=1,i_tail=10,rl=8,nf=4,m=4 | 351 mV | 0.549 to 1.046 V |
| a3,bodytie=1,gm_id=22,l=4,i_tail=10,rl=8,nf=4,m=4 | 387 mV | 0.513 to 1.032 V |
| **a3,bodytie=1,gm_id=22,l=2,i_tail=10,rl=4,nf=4,m=2** | **327 mV** | 0.573 to 1.067 V |

Best of attempt 3:

| condition | CM at Vod=0 (V) | CM at Vod=+0.8 (V) | CM at Vod=-0.8 (V) | gain (dB) | PM (deg) | supply current (uA) |
|---|---|---|---|---|---|---|
| tt 27 C 1.8 V | 0.859 | 0.813 | 0.813 | 69.0 | 78.5 | 232 |
| fs -40 C 1.62 V | 0.807 | 0.573 | 0.573 | 68.2 | 78.6 | 230 |
| sf -40 C 1.62 V | 0.842 | 1.067 | 1.067 | 68.0 | 78.5 | 227 |
| ss -40 C 1.62 V | 0.806 | 0.590 | 0.590 | 68.4 | 78.1 | 231 |
| ff 125 C 1.98 V | 0.900 | 0.956 | 0.956 | 68.6 | 79.3 | 237 |

**Result.**
- Tying the body removes the body effect: Vth is 0.549 V at tt, against 0.640 V with the body at
  VSS. The reference-side source rises to 0.25 to 0.34 V.
- The low-output device still needs its source below 0.5 - 0.55 to 0.65 V, which is below ground.
  At Vod = +0.8 V, I(M14) was 13 nA at tt 27 C and 0.1 pA at fs -40 C.
- The dead band is no narrower than in attempt 2. The CM at Vod = 0 also moved further off
  (0.81 V), because M4/M5 (89 uA) were not re-centred for the 10 uA CMR current. That centring
  would shift both edges together without narrowing the band, as the `top` sweep of attempt 2
  shows.

## Conclusion

- **Best figure reached: 191 mV** from 0.9 V at |Vod| = 0.8 V, as the worst case over the five
  conditions and over the 25-condition grid. It comes from attempt 2, `a2,rl=2,top=92`, and is
  reached at sf -40 C 1.62 V (1.091 V). The limit is 40 mV. The starting design's worst was 352 mV.
- No attempt meets the row, so no design here is offered for adoption as meeting it. The 40-run
  Monte Carlo of the row was not run for any attempt. A 10-sample tt_mm run was made for the best
  design only.
- **Why the row looks out of reach for variant (b).** At |Vod| = 0.8 V one output is at 0.5 V (at
  CM 0.9 V).
  - An nfet_01v8 gated there needs its source 0.14 to 0.21 V below ground, from the measured Vth of
    0.64 to 0.72 V (body at VSS) or 0.55 to 0.65 V (body tied). It is off whatever the tail.
  - A pfet_01v8 pair against VCM needs its sources near 2.0 to 2.1 V, above VDD.
  - So one of the two pairs is always fully steered. The CM loop then has a dead band of half-width
    0.4 V - x_down, with x_down ≤ about 0.1 to 0.2 V. The CM lands on one of its edges, and the
    edge depends on few-percent current imbalances that change sign over corners. The measured
    landings span 0.55 to 1.10 V across the three attempts.
  - Meeting +-40 mV would need the downward range to exceed 0.36 V, which means Vth ≤ about 0.4 V
    at -40 C. No nfet_01v8 / pfet_01v8 arrangement without forward body bias (that is variant (c))
    gives that.
- On this evidence the row should stay on the list of unmet figures with its best figure of
  191 mV, or 352 mV if the starting design is kept.

## The change behind the best figure (attempt 2, `a2,rl=2,top=92`)

It improves the worst CM figure from 352 to 191 mV. The price is a CM at Vod = 0 of up to 0.988 V
(sf 125 C 1.62 V), against 0.867 to 0.903 V for the starting design. Gain, PM and current stay
well inside their rows. The complete copy is `build/cmfb/ch_a2,rl=2,top=92.yaml`; its sized table
is `build/cmfb/sz_a2,rl=2,top=92.yaml`. Changes to `cells.ota_cmfb_gatepair.devices` in
design/choices.yaml:

```yaml
      M4: {model: sky130_fd_pr__pfet_01v8, d: FOLDN, g: CMR, s: VDD, b: VDD, role: 'top current source, CMFB-controlled', l: 0.5, gm_id: 12, id_uA: 92, vds: 0.3, nf: 4, m: 2, group: ptop}
      M5: {model: sky130_fd_pr__pfet_01v8, d: FOLDP, g: CMR, s: VDD, b: VDD, role: 'top current source, CMFB-controlled', l: 0.5, gm_id: 12, id_uA: 92, vds: 0.3, nf: 4, m: 2, group: ptop}
      M12: {model: sky130_fd_pr__nfet_01v8, d: CMS, g: OUTP, s: CAO, b: VSS, role: 'CMFB pair A, output side', l: 1.0, gm_id: 18, id_uA: 10, vds: 0.6, nf: 1, m: 2, group: cmfb}
      M13: {model: sky130_fd_pr__nfet_01v8, d: CMR, g: VCM, s: CAR, b: VSS, role: 'CMFB pair A, reference side', l: 1.0, gm_id: 18, id_uA: 10, vds: 0.6, nf: 1, m: 2, group: cmfb}
      M14: {model: sky130_fd_pr__nfet_01v8, d: CMS, g: OUTN, s: CBO, b: VSS, role: 'CMFB pair B, output side', l: 1.0, gm_id: 18, id_uA: 10, vds: 0.6, nf: 1, m: 2, group: cmfb}
      M15: {model: sky130_fd_pr__nfet_01v8, d: CMR, g: VCM, s: CBR, b: VSS, role: 'CMFB pair B, reference side', l: 1.0, gm_id: 18, id_uA: 10, vds: 0.6, nf: 1, m: 2, group: cmfb}
      M16: {model: sky130_fd_pr__nfet_01v8, d: CAO, g: IBIAS, s: VSS, b: VSS, role: 'CMFB pair A tail, output side', l: 1.0, gm_id: 15, id_uA: 10, vds: 0.15, nf: 2, m: 1, group: nbias}
      M16B: {model: sky130_fd_pr__nfet_01v8, d: CAR, g: IBIAS, s: VSS, b: VSS, role: 'CMFB pair A tail, reference side', l: 1.0, gm_id: 15, id_uA: 10, vds: 0.15, nf: 2, m: 1, group: nbias}
      M17: {model: sky130_fd_pr__nfet_01v8, d: CBO, g: IBIAS, s: VSS, b: VSS, role: 'CMFB pair B tail, output side', l: 1.0, gm_id: 15, id_uA: 10, vds: 0.15, nf: 2, m: 1, group: nbias}
      M17B: {model: sky130_fd_pr__nfet_01v8, d: CBR, g: IBIAS, s: VSS, b: VSS, role: 'CMFB pair B tail, reference side', l: 1.0, gm_id: 15, id_uA: 10, vds: 0.15, nf: 2, m: 1, group: nbias}
      MRA: {model: sky130_fd_pr__nfet_01v8, d: CAO, g: VDD, s: CAR, b: VSS, role: 'CMFB pair A degeneration (triode)', l: 2.0, w: 0.42, nf: 1, m: 1, group: cmfb}
      MRB: {model: sky130_fd_pr__nfet_01v8, d: CBO, g: VDD, s: CBR, b: VSS, role: 'CMFB pair B degeneration (triode)', l: 2.0, w: 0.42, nf: 1, m: 1, group: cmfb}
      # M18, M19 unchanged (20 uA); all other devices unchanged.
```
Sized widths, from `python -m capshare size` on the tt gm/ID table:
- M4/M5: w 37.16 um, nf 4, m 2.
- M12 to M15: w 6.76 um, nf 1, m 2.
- M16/M16B/M17/M17B: w 7.4 um, nf 2, m 1.
- MRA/MRB: W 0.42 um, L 2 um (a fixed width; its resistance follows VDD, corner and temperature).

Adopting it would also touch other parts of the project:
- the schematic and layout generators (four new devices and four new nets: CAO, CAR, CBO, CBR);
- the common-centroid CMFB group (MRA/MRB join it);
- the planted fault "a CMFB sense net shorted to one output", whose nets are unchanged (M12/M14 gates).
