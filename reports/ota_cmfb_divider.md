# ota_cmfb_divider: datasheet

folded-cascode OTA, CMFB (a): resistive divider with source-follower buffers and error amplifier.

Written by `python -m capshare judge` from the bench results; each figure is held against the specification's row (the specification, Requirements item 2). A view without results is shown as not run and fails the row.

## Runs

- schematic (sch): set `study`, invocation 20261218T005524Z, DUT netlist `build/ota_cmfb_divider/ota_cmfb_divider.spice` (sha256 01a04dd5746b0b7e...); Monte Carlo run `study/sch/tt_mm_27C_1.8V_mc/20261218T005524Z`
- extracted (R+C) (pex): set `study`, invocation 20261218T005524Z, DUT netlist `build/ota_cmfb_divider/ota_cmfb_divider.pexr.spice` (sha256 e1243617a84b6e69...); Monte Carlo run `study/pex/tt_mm_27C_1.8V_mc/20261218T005524Z`

## Extracted netlist: the reduction and its check

The extracted view's benches simulate Magic's flattened R+C extraction reduced by `capshare/pexreduce.py`: resistors below 10 ohm shorted; then every internal node (no device terminal, no port) of at most 6 resistors whose RC time constant is below 1e-12 s eliminated by a star-mesh transform, exact at DC, its capacitance shared among its neighbours in proportion to their conductances (a pole at 159 GHz or above, far above the unity-gain frequency); parallel elements merged. The full extraction stays the reference: at the nominal condition the same bench runs on it and every figure of its bounds is compared with the reduced netlist's (`capshare/pexcheck.py`); the bounds are the project's own.

Counts: resistors 23878 full, 2828 reduced; capacitors 7912 full, 1235 reduced; 234 device fingers; 999 nodes left after 3786 eliminated.

Comparison at tt_27C_1.8V (set study): reduced `build/ota_cmfb_divider/ota_cmfb_divider.pexr.spice` (run `study/pex/tt_27C_1.8V/20261218T005524Z`, 61.75 s CPU) against full `build/ota_cmfb_divider/ota_cmfb_divider.pex.spice` (run `study/pexfull/tt_27C_1.8V/20261218T005524Z`, 4732 s CPU): every figure within its bound.

| figure | reduced | full | difference | bound | verdict |
|---|---|---|---|---|---|
| gain_db | 72.38 | 72.51 | 0.123 | 0.2 | ok |
| pm_deg | 76.78 | 76.68 | 0.1 | 1 | ok |
| vocm_pos_V | 0.8926 | 0.8924 | 0.00014 | 0.003 | ok |
| vocm_neg_V | 0.8926 | 0.8924 | 0.000139 | 0.003 | ok |
| vocm_V | 0.8926 | 0.8924 | 0.00014 | 0.003 | ok |
| idd0_uA | 231.1 | 229.7 | 0.586 % | 1 % | ok |
| idd_pos_uA | 230.5 | 229.1 | 0.595 % | 1 % | ok |
| idd_neg_uA | 230.5 | 229.1 | 0.595 % | 1 % | ok |
| idd_uA | 231.1 | 229.7 | 0.586 % | 1 % | ok |

## How the benches converged and what they cost

Each operating point of the extracted view starts from the schematic's solution at the same condition and servo point (`.nodeset` of every extracted node, mapped by net name); ngspice's fallbacks (dynamic, true or spice3 gmin stepping, source stepping) are counted from its own notes. The schematic's operating points start from nothing and are listed as information. CPU seconds are each ngspice process's own, from the kernel.

- schematic: 45 conditions, 7.027 s CPU per condition on average (greatest 9.509 s); Monte Carlo 40 samples in 44.45 s CPU; operating points that needed a fallback: 53:
  - ss_m40C_1.62V: dynamic_gmin x10
  - ss_m40C_1.8V: dynamic_gmin x10
  - ss_m40C_1.98V: dynamic_gmin x10
  - ss_27C_1.62V: dynamic_gmin x14, true_gmin x1, source_stepping x1
  - ss_27C_1.8V: dynamic_gmin x10
  - ss_27C_1.98V: dynamic_gmin x10
  - ss_125C_1.62V: dynamic_gmin x16
  - ss_125C_1.8V: dynamic_gmin x10
  - ss_125C_1.98V: dynamic_gmin x10
  - ff_m40C_1.62V: dynamic_gmin x10
  - ff_m40C_1.8V: dynamic_gmin x10
  - ff_m40C_1.98V: dynamic_gmin x10
  - ff_27C_1.62V: dynamic_gmin x12
  - ff_27C_1.8V: dynamic_gmin x10
  - ff_27C_1.98V: dynamic_gmin x10
  - ff_125C_1.62V: dynamic_gmin x10
  - ff_125C_1.8V: dynamic_gmin x10
  - ff_125C_1.98V: dynamic_gmin x10
  - sf_m40C_1.62V: dynamic_gmin x10
  - sf_m40C_1.8V: dynamic_gmin x10
  - sf_m40C_1.98V: dynamic_gmin x10
  - sf_27C_1.62V: dynamic_gmin x10
  - sf_27C_1.8V: dynamic_gmin x10
  - sf_27C_1.98V: dynamic_gmin x10, true_gmin x10, source_stepping x10
  - sf_125C_1.62V: dynamic_gmin x12
  - sf_125C_1.8V: dynamic_gmin x10
  - sf_125C_1.98V: dynamic_gmin x10
  - fs_m40C_1.62V: dynamic_gmin x12
  - fs_m40C_1.8V: dynamic_gmin x12
  - fs_m40C_1.98V: dynamic_gmin x10
  - fs_27C_1.62V: dynamic_gmin x15
  - fs_27C_1.8V: dynamic_gmin x10
  - fs_27C_1.98V: dynamic_gmin x10
  - fs_125C_1.62V: dynamic_gmin x16
  - fs_125C_1.8V: dynamic_gmin x10
  - fs_125C_1.98V: dynamic_gmin x10
  - tt_m40C_1.62V: dynamic_gmin x10
  - tt_m40C_1.8V: dynamic_gmin x10
  - tt_m40C_1.98V: dynamic_gmin x10
  - tt_27C_1.62V: dynamic_gmin x14
  - tt_27C_1.8V: dynamic_gmin x10
  - tt_27C_1.98V: dynamic_gmin x10
  - tt_125C_1.62V: dynamic_gmin x14
  - tt_125C_1.8V: dynamic_gmin x10
  - tt_125C_1.98V: dynamic_gmin x10
  - build/ota_cmfb_divider/bench/sch/tt_mm_27C_1.8V_mc_00_04: dynamic_gmin x10
  - build/ota_cmfb_divider/bench/sch/tt_mm_27C_1.8V_mc_05_09: dynamic_gmin x10
  - build/ota_cmfb_divider/bench/sch/tt_mm_27C_1.8V_mc_10_14: dynamic_gmin x10, true_gmin x1, source_stepping x1
  - build/ota_cmfb_divider/bench/sch/tt_mm_27C_1.8V_mc_15_19: dynamic_gmin x10
  - build/ota_cmfb_divider/bench/sch/tt_mm_27C_1.8V_mc_20_24: dynamic_gmin x10
  - build/ota_cmfb_divider/bench/sch/tt_mm_27C_1.8V_mc_25_29: dynamic_gmin x10
  - build/ota_cmfb_divider/bench/sch/tt_mm_27C_1.8V_mc_30_34: dynamic_gmin x10, true_gmin x1
  - build/ota_cmfb_divider/bench/sch/tt_mm_27C_1.8V_mc_35_39: dynamic_gmin x10
- extracted (R+C): 45 conditions, 59.21 s CPU per condition on average (greatest 65.37 s); Monte Carlo 40 samples in 651.7 s CPU; operating points that needed a fallback: 0.
- extracted over schematic, CPU per condition: 8.43 (the project's budget: at most 4; information, not a gate: gates count runs and steps, never seconds)

## Schematic

![ota_cmfb_divider: the xschem drawing](ota_cmfb_divider-schematic.png)

Drawn in xschem (`xschem/ota_cmfb_divider.sch`), sized from `design/sizing.yaml` by instance name. Device pins joined by wires: 90; joined only through net labels: 53, on the nets CMC, IBIAS, VBN2, VBP1, VBP2, VDD, VSS (the ports, the bias rails and the inter-block nets the sizing table allows; every other connection is a wire).

## Output common mode

![ota_cmfb_divider: output common mode, against Vod at every condition of the set](ota_cmfb_divider-vocm.png)

![ota_cmfb_divider: output common mode, Monte Carlo histogram of its error](ota_cmfb_divider-mc.png)


## Design analysis: loop, headroom and linear range

The loop. Each output drives a source follower (MF1, MF2); the followers' sources FP and
FN drive a divider of two equal poly resistors (RD1, RD2, res_high_po, W 0.5 um, L 448 um
in 16 equal segments, some 300 kohm each), whose midpoint CMX is the sensed common mode.
A third, identical follower MF3 on VCM (the replica, source FR) gives the reference, so
the followers' level shift cancels. An error amplifier (ME1 on CMX, ME2 on FR, a
pfet_01v8_lvt pair on the common source CTE, tail MTE) with an nmos mirror load (M16,
M17) makes the control node CMC a high-gain node, which steers the sinks M10/M11 as in
ota_cmfb_bulk: at DC the loop holds CMX = FR whatever current the sinks must carry, so
the core's current shifts over corners (its input tail starves at low supply and cold)
do not become a common-mode offset. CC1/CC2 (MIM, 20 x 20 um) from CMC to the outputs
split the two poles (CMC and the outputs) of that two-stage loop. CMC integrates: a
pull of both outputs to either rail winds it toward a rail, and the common-mode loop
section gives the recovery after such pulls.

The divider's pole, and the bypass capacitors. The divider's midpoint CMX sees RD1 and
RD2 in parallel (some 150 kohm) and carries the error amplifier's gate and, once drawn,
the poly's own capacitance to the substrate, spread along 2 x 448 um of resistor; the
kit's resistor model has none, so the schematic does not show it. Without a bypass,
the common-mode loop's phase margin at Vod = 0 was 64.7 deg on the schematic but 23.0
deg on the extracted netlist at tt 27 C 1.8 V and 19.6 deg at ss -40 C 1.62 V (bench run
20261217T235005Z of the CI set, not kept). CB1 and CB2 (MIM, 14 x 14 um, some 0.4 pF
each) across RD1 and RD2 make the divider capacitive above its RC corner, so CMX follows
the outputs' mean at the loop's unity-gain frequency without the RC delay: with 0.2 pF
and 0.4 pF added across the resistors of that extracted netlist (a bench copy, tt 27 C
1.8 V) the margin was 66.5 and 73.6 deg. Each capacitor's bottom plate (met3, the larger
parasitic) is on the followers' side, which a follower drives; the followers' pole with
the bypasses (1/gm some 8 kohm into some 0.5 pF) lies near 40 MHz, some eight times the
loop's unity-gain frequency (about 5 MHz).

Devices other than nfet_01v8 and pfet_01v8, and why (swept like them by `make sweep`).
The followers are nfet_01v8_lvt in weak inversion (gm/ID 25 /V, 5 uA, W 102 um): at
|Vod| = 0.8 V one output sits at 0.5 V, and its follower's source must stay above its
sink's saturation voltage; nfet_01v8 (|Vth| 0.59 V at L = 1 um, tt, from the sweep's
index) would leave it near 0 V at -40 C, the lvt device (0.48 V) leaves some tens of mV
more. pfet followers cannot follow the 1.3 V output at a 1.62 V supply. The error
amplifier's pair is pfet_01v8_lvt (|Vth| 0.44 V against 1.02 V for pfet_01v8): its gates
sit at the followers' level (about 0.35 to 0.55 V), so its common source CTE is one
|VGS| above that, and a pfet_01v8 pair's CTE would leave the tail MTE too little VSD at
1.62 V and -40 C; the pair runs in moderate inversion (gm/ID 8 /V) so that CTE stays
above CMC (the sinks' VGS) by enough for ME2 at fs 125 C, where the lvt |Vth| is least.
The divider's resistors are res_high_po (not res_xhigh_po, whose model reaches zero
resistance at some 742 V across the device); the benches check every operating point's
node voltages against the supply rails. The width 0.5 um lies outside the windows in
which Magic extracts the kit's fixed-width devices (which carry L only), so LVS compares
W and L; the model is the generic res_high_po.

Headroom and linear range. The followers' sources sit one follower VGS (some 0.4 V in
weak inversion) below the outputs; the divider's current, (FP - FN) / (RD1 + RD2), about
2 uA at |Vod| = 0.8 V, flows from the high follower into the low one, which then carries
less than its 5 uA bias and so has a smaller VGS: the midpoint is not exactly the
outputs' mean less one VGS. The body of each follower is on VSS, so its threshold rises
with its source voltage (the body effect), a second even-order term. Both are small
against the window at 300 kohm; the rows give the output common mode at |Vod| = 0.8 V
over the set and the Monte Carlo. The core's output swing is as for the other variants.

## Input pair

As in ota_cmfb_gatepair: the input pair is nfet_01v8 at an input common mode of 1.0 V.

## Rows

These rows were measured on the bare OTA with 1 pF on each output (and the bench's ideal sources and servo), not in the form the specification binds them to: each variant as an SC integrator (Requirements item 2). The integrator is not built yet; the list of unmet figures holds the rows in integrator form as not built.

| row | kind | limit | sch | pex | status |
|---|---|---|---|---|---|
| differential DC gain (Vod = 0) | binding | >= 55 dB | met: worst 69.65 at sf_125C_1.62V, margin +14.65 | met: worst 69.51 at fs_125C_1.62V, margin +14.51 | met |
| phase margin (1 pF load) | binding | >= 60 deg | met: worst 79.96 at ss_m40C_1.62V, margin +19.96 | met: worst 75.85 at sf_m40C_1.62V, margin +15.85 | met |
| output common mode (\|Vod\| = 0.8 V, over corners and a 40-run fixed-seed Monte Carlo) | binding | 0.9 +- 0.04 V | met: worst 0.876 at tt_mm_27C_1.8V_mc39, margin +0.01599 | met: worst 0.8783 at tt_mm_27C_1.8V_mc29, margin +0.01835 | met |
| OTA plus CMFB current (all bias and CMFB branches, from VDD) | binding | <= 400 uA | met: worst 239.9 at sf_125C_1.98V, margin +160.1 | met: worst 239.4 at ff_125C_1.98V, margin +160.6 | met |
| CMRR | stretch | >= 70 dB | unmet: worst 65.96 at tt_mm_27C_1.8V_mc28, margin -4.044 | unmet: worst 65.07 at tt_mm_27C_1.8V_mc32, margin -4.934 | unmet |
| PSRR (1 kHz) | stretch | >= 60 dB | met: worst 74.17 at tt_mm_27C_1.8V_mc28, margin +14.17 | met: worst 72.58 at tt_mm_27C_1.8V_mc32, margin +12.58 | met |
| area (layout bounding box) | stretch | <= 0.02 mm2 | layout unmet: 0.02023 mm2 (GDS 0.02026 mm2), margin -0.0002263 | (one layout) | unmet |

### differential DC gain (dB), limit >= 55 dB

Judged figure per condition: the worst of gain_db.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 72.32 pass | 71.82 pass |
| ss_m40C_1.8V | 73.17 pass | 72.68 pass |
| ss_m40C_1.98V | 73.51 pass | 73.02 pass |
| ss_27C_1.62V | 71.89 pass | 71.47 pass |
| ss_27C_1.8V | 72.99 pass | 72.57 pass |
| ss_27C_1.98V | 73.56 pass | 73.14 pass |
| ss_125C_1.62V | 70.11 pass | 69.75 pass |
| ss_125C_1.8V | 71.76 pass | 71.4 pass |
| ss_125C_1.98V | 72.64 pass | 72.28 pass |
| ff_m40C_1.62V | 71.39 pass | 71.36 pass |
| ff_m40C_1.8V | 72.09 pass | 72.08 pass |
| ff_m40C_1.98V | 72.45 pass | 72.44 pass |
| ff_27C_1.62V | 71.18 pass | 71.14 pass |
| ff_27C_1.8V | 72.18 pass | 72.15 pass |
| ff_27C_1.98V | 72.72 pass | 72.71 pass |
| ff_125C_1.62V | 69.69 pass | 69.63 pass |
| ff_125C_1.8V | 71.25 pass | 71.21 pass |
| ff_125C_1.98V | 72.09 pass | 72.06 pass |
| sf_m40C_1.62V | 71.38 pass | 71.74 pass |
| sf_m40C_1.8V | 72.25 pass | 72.66 pass |
| sf_m40C_1.98V | 72.63 pass | 73.05 pass |
| sf_27C_1.62V | 71.2 pass | 71.48 pass |
| sf_27C_1.8V | 72.27 pass | 72.58 pass |
| sf_27C_1.98V | 72.83 pass | 73.16 pass |
| sf_125C_1.62V | 69.65 pass | 69.85 pass |
| sf_125C_1.8V | 71.24 pass | 71.48 pass |
| sf_125C_1.98V | 72.09 pass | 72.34 pass |
| fs_m40C_1.62V | 72.31 pass | 71.39 pass |
| fs_m40C_1.8V | 73.06 pass | 72.14 pass |
| fs_m40C_1.98V | 73.46 pass | 72.53 pass |
| fs_27C_1.62V | 71.88 pass | 71.12 pass |
| fs_27C_1.8V | 72.93 pass | 72.17 pass |
| fs_27C_1.98V | 73.52 pass | 72.74 pass |
| fs_125C_1.62V | 70.16 pass | 69.51 pass |
| fs_125C_1.8V | 71.79 pass | 71.14 pass |
| fs_125C_1.98V | 72.67 pass | 72 pass |
| tt_m40C_1.62V | 71.9 pass | 71.62 pass |
| tt_m40C_1.8V | 72.67 pass | 72.41 pass |
| tt_m40C_1.98V | 73.06 pass | 72.8 pass |
| tt_27C_1.62V | 71.57 pass | 71.32 pass |
| tt_27C_1.8V | 72.62 pass | 72.38 pass |
| tt_27C_1.98V | 73.19 pass | 72.96 pass |
| tt_125C_1.62V | 69.92 pass | 69.7 pass |
| tt_125C_1.8V | 71.53 pass | 71.32 pass |
| tt_125C_1.98V | 72.39 pass | 72.18 pass |

- schematic: met; worst condition sf_125C_1.62V (gain_db) = 69.65 dB, margin +14.65 dB, run `study/sch/sf_125C_1.62V/20261218T005524Z`
- extracted (R+C): met; worst condition fs_125C_1.62V (gain_db) = 69.51 dB, margin +14.51 dB, run `study/pex/fs_125C_1.62V/20261218T005524Z`

### phase margin (deg), limit >= 60 deg

Judged figure per condition: the worst of pm_deg.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 79.96 pass | 76.51 pass |
| ss_m40C_1.8V | 80.27 pass | 76.92 pass |
| ss_m40C_1.98V | 80.49 pass | 77.24 pass |
| ss_27C_1.62V | 80.25 pass | 76.53 pass |
| ss_27C_1.8V | 80.49 pass | 76.86 pass |
| ss_27C_1.98V | 80.68 pass | 77.13 pass |
| ss_125C_1.62V | 80.78 pass | 76.89 pass |
| ss_125C_1.8V | 80.95 pass | 77.15 pass |
| ss_125C_1.98V | 81.1 pass | 77.37 pass |
| ff_m40C_1.62V | 80.25 pass | 76.37 pass |
| ff_m40C_1.8V | 80.53 pass | 76.79 pass |
| ff_m40C_1.98V | 80.74 pass | 77.11 pass |
| ff_27C_1.62V | 80.52 pass | 76.38 pass |
| ff_27C_1.8V | 80.75 pass | 76.72 pass |
| ff_27C_1.98V | 80.93 pass | 77.01 pass |
| ff_125C_1.62V | 81.02 pass | 76.75 pass |
| ff_125C_1.8V | 81.19 pass | 77.01 pass |
| ff_125C_1.98V | 81.34 pass | 77.25 pass |
| sf_m40C_1.62V | 80 pass | 75.85 pass |
| sf_m40C_1.8V | 80.33 pass | 76.34 pass |
| sf_m40C_1.98V | 80.55 pass | 76.69 pass |
| sf_27C_1.62V | 80.29 pass | 75.92 pass |
| sf_27C_1.8V | 80.54 pass | 76.31 pass |
| sf_27C_1.98V | 80.72 pass | 76.61 pass |
| sf_125C_1.62V | 80.79 pass | 76.35 pass |
| sf_125C_1.8V | 80.97 pass | 76.63 pass |
| sf_125C_1.98V | 81.12 pass | 76.87 pass |
| fs_m40C_1.62V | 80.19 pass | 76.99 pass |
| fs_m40C_1.8V | 80.47 pass | 77.35 pass |
| fs_m40C_1.98V | 80.68 pass | 77.64 pass |
| fs_27C_1.62V | 80.47 pass | 76.95 pass |
| fs_27C_1.8V | 80.7 pass | 77.26 pass |
| fs_27C_1.98V | 80.88 pass | 77.52 pass |
| fs_125C_1.62V | 81 pass | 77.28 pass |
| fs_125C_1.8V | 81.17 pass | 77.52 pass |
| fs_125C_1.98V | 81.32 pass | 77.73 pass |
| tt_m40C_1.62V | 80.09 pass | 76.43 pass |
| tt_m40C_1.8V | 80.39 pass | 76.84 pass |
| tt_m40C_1.98V | 80.61 pass | 77.16 pass |
| tt_27C_1.62V | 80.37 pass | 76.44 pass |
| tt_27C_1.8V | 80.6 pass | 76.78 pass |
| tt_27C_1.98V | 80.79 pass | 77.06 pass |
| tt_125C_1.62V | 80.89 pass | 76.81 pass |
| tt_125C_1.8V | 81.06 pass | 77.07 pass |
| tt_125C_1.98V | 81.21 pass | 77.29 pass |

- schematic: met; worst condition ss_m40C_1.62V (pm_deg) = 79.96 deg, margin +19.96 deg, run `study/sch/ss_m40C_1.62V/20261218T005524Z`
- extracted (R+C): met; worst condition sf_m40C_1.62V (pm_deg) = 75.85 deg, margin +15.85 deg, run `study/pex/sf_m40C_1.62V/20261218T005524Z`

### output common mode (V), limit 0.9 +- 0.04 V

Judged figure per condition: the worst of vocm_pos_V, vocm_neg_V.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 0.8835 pass | 0.8834 pass |
| ss_m40C_1.8V | 0.884 pass | 0.884 pass |
| ss_m40C_1.98V | 0.8844 pass | 0.8845 pass |
| ss_27C_1.62V | 0.8898 pass | 0.8903 pass |
| ss_27C_1.8V | 0.89 pass | 0.8906 pass |
| ss_27C_1.98V | 0.8902 pass | 0.8908 pass |
| ss_125C_1.62V | 0.8926 pass | 0.8935 pass |
| ss_125C_1.8V | 0.8928 pass | 0.8937 pass |
| ss_125C_1.98V | 0.8929 pass | 0.8938 pass |
| ff_m40C_1.62V | 0.8908 pass | 0.8913 pass |
| ff_m40C_1.8V | 0.8911 pass | 0.8916 pass |
| ff_m40C_1.98V | 0.8913 pass | 0.8918 pass |
| ff_27C_1.62V | 0.893 pass | 0.8937 pass |
| ff_27C_1.8V | 0.8932 pass | 0.8939 pass |
| ff_27C_1.98V | 0.8933 pass | 0.894 pass |
| ff_125C_1.62V | 0.8941 pass | 0.8948 pass |
| ff_125C_1.8V | 0.8943 pass | 0.8951 pass |
| ff_125C_1.98V | 0.8944 pass | 0.8952 pass |
| sf_m40C_1.62V | 0.8914 pass | 0.8919 pass |
| sf_m40C_1.8V | 0.8916 pass | 0.8921 pass |
| sf_m40C_1.98V | 0.8917 pass | 0.8923 pass |
| sf_27C_1.62V | 0.8932 pass | 0.8938 pass |
| sf_27C_1.8V | 0.8933 pass | 0.8939 pass |
| sf_27C_1.98V | 0.8933 pass | 0.894 pass |
| sf_125C_1.62V | 0.8941 pass | 0.8948 pass |
| sf_125C_1.8V | 0.8942 pass | 0.8949 pass |
| sf_125C_1.98V | 0.8942 pass | 0.895 pass |
| fs_m40C_1.62V | 0.8818 pass | 0.8821 pass |
| fs_m40C_1.8V | 0.8825 pass | 0.8828 pass |
| fs_m40C_1.98V | 0.8831 pass | 0.8835 pass |
| fs_27C_1.62V | 0.8893 pass | 0.8906 pass |
| fs_27C_1.8V | 0.8897 pass | 0.8911 pass |
| fs_27C_1.98V | 0.8901 pass | 0.8914 pass |
| fs_125C_1.62V | 0.8924 pass | 0.8947 pass |
| fs_125C_1.8V | 0.893 pass | 0.8953 pass |
| fs_125C_1.98V | 0.8933 pass | 0.8957 pass |
| tt_m40C_1.62V | 0.888 pass | 0.8882 pass |
| tt_m40C_1.8V | 0.8883 pass | 0.8886 pass |
| tt_m40C_1.98V | 0.8886 pass | 0.889 pass |
| tt_27C_1.62V | 0.8917 pass | 0.8924 pass |
| tt_27C_1.8V | 0.8919 pass | 0.8926 pass |
| tt_27C_1.98V | 0.892 pass | 0.8928 pass |
| tt_125C_1.62V | 0.8935 pass | 0.8943 pass |
| tt_125C_1.8V | 0.8936 pass | 0.8945 pass |
| tt_125C_1.98V | 0.8937 pass | 0.8946 pass |
| tt_mm_27C_1.8V_mc00 | 0.8789 pass | 0.8903 pass |
| tt_mm_27C_1.8V_mc01 | 0.8896 pass | 0.8864 pass |
| tt_mm_27C_1.8V_mc02 | 0.8895 pass | 0.8958 pass |
| tt_mm_27C_1.8V_mc03 | 0.8967 pass | 0.8942 pass |
| tt_mm_27C_1.8V_mc04 | 0.8917 pass | 0.8885 pass |
| tt_mm_27C_1.8V_mc05 | 0.8884 pass | 0.8929 pass |
| tt_mm_27C_1.8V_mc06 | 0.889 pass | 0.8884 pass |
| tt_mm_27C_1.8V_mc07 | 0.8988 pass | 0.8949 pass |
| tt_mm_27C_1.8V_mc08 | 0.9047 pass | 0.8973 pass |
| tt_mm_27C_1.8V_mc09 | 0.8862 pass | 0.8896 pass |
| tt_mm_27C_1.8V_mc10 | 0.8918 pass | 0.891 pass |
| tt_mm_27C_1.8V_mc11 | 0.8821 pass | 0.8922 pass |
| tt_mm_27C_1.8V_mc12 | 0.893 pass | 0.896 pass |
| tt_mm_27C_1.8V_mc13 | 0.9023 pass | 0.9033 pass |
| tt_mm_27C_1.8V_mc14 | 0.8833 pass | 0.8923 pass |
| tt_mm_27C_1.8V_mc15 | 0.8931 pass | 0.9018 pass |
| tt_mm_27C_1.8V_mc16 | 0.8803 pass | 0.8823 pass |
| tt_mm_27C_1.8V_mc17 | 0.8858 pass | 0.911 pass |
| tt_mm_27C_1.8V_mc18 | 0.8929 pass | 0.8918 pass |
| tt_mm_27C_1.8V_mc19 | 0.888 pass | 0.8883 pass |
| tt_mm_27C_1.8V_mc20 | 0.8963 pass | 0.897 pass |
| tt_mm_27C_1.8V_mc21 | 0.8871 pass | 0.8854 pass |
| tt_mm_27C_1.8V_mc22 | 0.886 pass | 0.8938 pass |
| tt_mm_27C_1.8V_mc23 | 0.8911 pass | 0.9045 pass |
| tt_mm_27C_1.8V_mc24 | 0.8818 pass | 0.893 pass |
| tt_mm_27C_1.8V_mc25 | 0.8885 pass | 0.8958 pass |
| tt_mm_27C_1.8V_mc26 | 0.894 pass | 0.8958 pass |
| tt_mm_27C_1.8V_mc27 | 0.9026 pass | 0.8973 pass |
| tt_mm_27C_1.8V_mc28 | 0.8807 pass | 0.8898 pass |
| tt_mm_27C_1.8V_mc29 | 0.8933 pass | 0.8783 pass |
| tt_mm_27C_1.8V_mc30 | 0.8975 pass | 0.892 pass |
| tt_mm_27C_1.8V_mc31 | 0.8882 pass | 0.8916 pass |
| tt_mm_27C_1.8V_mc32 | 0.8999 pass | 0.8793 pass |
| tt_mm_27C_1.8V_mc33 | 0.899 pass | 0.8861 pass |
| tt_mm_27C_1.8V_mc34 | 0.8968 pass | 0.8788 pass |
| tt_mm_27C_1.8V_mc35 | 0.8797 pass | 0.8911 pass |
| tt_mm_27C_1.8V_mc36 | 0.8872 pass | 0.8993 pass |
| tt_mm_27C_1.8V_mc37 | 0.8877 pass | 0.891 pass |
| tt_mm_27C_1.8V_mc38 | 0.8932 pass | 0.8889 pass |
| tt_mm_27C_1.8V_mc39 | 0.876 pass | 0.8891 pass |

- schematic: met; worst condition tt_mm_27C_1.8V_mc39 (vocm_pos_V) = 0.876 V, margin +0.01599 V, run `study/sch/tt_mm_27C_1.8V_mc/20261218T005524Z`
- extracted (R+C): met; worst condition tt_mm_27C_1.8V_mc29 (vocm_pos_V) = 0.8783 V, margin +0.01835 V, run `study/pex/tt_mm_27C_1.8V_mc/20261218T005524Z`

### OTA plus CMFB current (uA), limit <= 400 uA

Judged figure per condition: the worst of idd0_uA, idd_pos_uA, idd_neg_uA.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 221.6 pass | 220.5 pass |
| ss_m40C_1.8V | 226.4 pass | 225.3 pass |
| ss_m40C_1.98V | 230.4 pass | 229.2 pass |
| ss_27C_1.62V | 227.4 pass | 226.3 pass |
| ss_27C_1.8V | 231.3 pass | 230.3 pass |
| ss_27C_1.98V | 234.6 pass | 233.6 pass |
| ss_125C_1.62V | 232.8 pass | 231.9 pass |
| ss_125C_1.8V | 236 pass | 235.1 pass |
| ss_125C_1.98V | 238.7 pass | 237.8 pass |
| ff_m40C_1.62V | 222.9 pass | 222.3 pass |
| ff_m40C_1.8V | 227.5 pass | 227 pass |
| ff_m40C_1.98V | 231.5 pass | 230.9 pass |
| ff_27C_1.62V | 228.6 pass | 228.1 pass |
| ff_27C_1.8V | 232.4 pass | 231.9 pass |
| ff_27C_1.98V | 235.8 pass | 235.2 pass |
| ff_125C_1.62V | 234 pass | 233.5 pass |
| ff_125C_1.8V | 237.1 pass | 236.6 pass |
| ff_125C_1.98V | 239.9 pass | 239.4 pass |
| sf_m40C_1.62V | 222.5 pass | 220.6 pass |
| sf_m40C_1.8V | 227.7 pass | 225.9 pass |
| sf_m40C_1.98V | 231.8 pass | 230 pass |
| sf_27C_1.62V | 228.3 pass | 226.7 pass |
| sf_27C_1.8V | 232.5 pass | 230.9 pass |
| sf_27C_1.98V | 236 pass | 234.3 pass |
| sf_125C_1.62V | 233.8 pass | 232.4 pass |
| sf_125C_1.8V | 237.1 pass | 235.7 pass |
| sf_125C_1.98V | 239.9 pass | 238.5 pass |
| fs_m40C_1.62V | 221.8 pass | 221.9 pass |
| fs_m40C_1.8V | 226.2 pass | 226.3 pass |
| fs_m40C_1.98V | 230 pass | 230.1 pass |
| fs_27C_1.62V | 227.5 pass | 227.5 pass |
| fs_27C_1.8V | 231.2 pass | 231.2 pass |
| fs_27C_1.98V | 234.4 pass | 234.4 pass |
| fs_125C_1.62V | 233 pass | 233 pass |
| fs_125C_1.8V | 235.9 pass | 235.9 pass |
| fs_125C_1.98V | 238.6 pass | 238.6 pass |
| tt_m40C_1.62V | 222.3 pass | 221.4 pass |
| tt_m40C_1.8V | 227 pass | 226.1 pass |
| tt_m40C_1.98V | 230.9 pass | 230.1 pass |
| tt_27C_1.62V | 228 pass | 227.2 pass |
| tt_27C_1.8V | 231.8 pass | 231.1 pass |
| tt_27C_1.98V | 235.2 pass | 234.4 pass |
| tt_125C_1.62V | 233.4 pass | 232.7 pass |
| tt_125C_1.8V | 236.5 pass | 235.8 pass |
| tt_125C_1.98V | 239.3 pass | 238.6 pass |

- schematic: met; worst condition sf_125C_1.98V (idd0_uA) = 239.9 uA, margin +160.1 uA, run `study/sch/sf_125C_1.98V/20261218T005524Z`
- extracted (R+C): met; worst condition ff_125C_1.98V (idd0_uA) = 239.4 uA, margin +160.6 uA, run `study/pex/ff_125C_1.98V/20261218T005524Z`

### CMRR (dB), limit >= 70 dB (stretch: gates nothing)

CMRR is the differential gain over the gain from the input common mode to the differential output, at 1 Hz (AC at Vod = 0, a DC servo holding the operating point); PSRR is the differential gain over the gain from VDD to the differential output at the specification's 1 kHz. Both are finite only through asymmetry, so these rows are judged on the Monte Carlo samples (mismatch); the PVT conditions are printed as information: in the schematic the circuit is symmetric there and the CM- or VDD-to-differential gain lies below the bench's resolution (input-referred 1e-7, i.e. above 140 dB), which is written as 'null' with that note, never as a number; in the extracted view the layout's parasitic asymmetry alone sets them. Each figure is held against an independent one in dB (3 dB) and in sign: the DC servo holding Vod = 0 while the input common mode, or VDD, steps by +-20 mV (input-referred: CMRR = dVicm / dVid, PSRR = dVDD / dVid); PSRR at 1 kHz is also held against the same AC curve at 1 Hz, which checks that the dominant pole lies far enough above 1 kHz for the DC and 1 kHz figures to agree. The VDD to output common-mode gain at 1 kHz is printed as information (checked against the same VDD step's change of the output common mode). VCM and IBIAS come from ideal bench sources that do not move with VDD, so PSRR here is the OTA's own, without its references'. Stretch rows are measured and printed; they gate nothing.

Judged per Monte Carlo sample (samples: sch 40, pex 40; the worst of a short Monte Carlo is no yield figure); the PVT conditions below the samples are information.

| condition | schematic | extracted |
|---|---|---|
| tt_mm_27C_1.8V_mc00 | 75.56 pass | 75.69 pass |
| tt_mm_27C_1.8V_mc01 | 83.51 pass | 100.9 pass |
| tt_mm_27C_1.8V_mc02 | 75.05 pass | 68.06 fail |
| tt_mm_27C_1.8V_mc03 | 76.62 pass | 67.22 fail |
| tt_mm_27C_1.8V_mc04 | 83.71 pass | 88.78 pass |
| tt_mm_27C_1.8V_mc05 | 75.98 pass | 72.43 pass |
| tt_mm_27C_1.8V_mc06 | 86.57 pass | 68.18 fail |
| tt_mm_27C_1.8V_mc07 | 72.44 pass | 76.75 pass |
| tt_mm_27C_1.8V_mc08 | 81.16 pass | 71.74 pass |
| tt_mm_27C_1.8V_mc09 | 78.53 pass | 81.98 pass |
| tt_mm_27C_1.8V_mc10 | 72.35 pass | 70.53 pass |
| tt_mm_27C_1.8V_mc11 | 81.45 pass | 74.36 pass |
| tt_mm_27C_1.8V_mc12 | 75.56 pass | 69.7 fail |
| tt_mm_27C_1.8V_mc13 | 85.97 pass | 75.82 pass |
| tt_mm_27C_1.8V_mc14 | 82.96 pass | 80.63 pass |
| tt_mm_27C_1.8V_mc15 | 73.31 pass | 78.8 pass |
| tt_mm_27C_1.8V_mc16 | 89.77 pass | 79.56 pass |
| tt_mm_27C_1.8V_mc17 | 78.46 pass | 78.54 pass |
| tt_mm_27C_1.8V_mc18 | 107.9 pass | 71.38 pass |
| tt_mm_27C_1.8V_mc19 | 69.38 fail | 78.83 pass |
| tt_mm_27C_1.8V_mc20 | 85.3 pass | 71.11 pass |
| tt_mm_27C_1.8V_mc21 | 80.79 pass | 71.7 pass |
| tt_mm_27C_1.8V_mc22 | 75.86 pass | 83.73 pass |
| tt_mm_27C_1.8V_mc23 | 75.11 pass | 92.63 pass |
| tt_mm_27C_1.8V_mc24 | 74.66 pass | 92.28 pass |
| tt_mm_27C_1.8V_mc25 | 79.77 pass | 71.35 pass |
| tt_mm_27C_1.8V_mc26 | 76.7 pass | 68.33 fail |
| tt_mm_27C_1.8V_mc27 | 78 pass | 77.67 pass |
| tt_mm_27C_1.8V_mc28 | 65.96 fail | 81.54 pass |
| tt_mm_27C_1.8V_mc29 | 71.16 pass | 96.21 pass |
| tt_mm_27C_1.8V_mc30 | 87.05 pass | 74.31 pass |
| tt_mm_27C_1.8V_mc31 | 80.98 pass | 71.95 pass |
| tt_mm_27C_1.8V_mc32 | 81.12 pass | 65.07 fail |
| tt_mm_27C_1.8V_mc33 | 83.76 pass | 70.36 pass |
| tt_mm_27C_1.8V_mc34 | 71.61 pass | 76.94 pass |
| tt_mm_27C_1.8V_mc35 | 74.52 pass | 69.23 fail |
| tt_mm_27C_1.8V_mc36 | 75.86 pass | 100.5 pass |
| tt_mm_27C_1.8V_mc37 | 67.29 fail | 78.09 pass |
| tt_mm_27C_1.8V_mc38 | 76.4 pass | 76.52 pass |
| tt_mm_27C_1.8V_mc39 | 82.76 pass | 96.21 pass |
| ss_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 87.04 |
| ss_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 86.67 |
| ss_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 86.39 |
| ss_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.61 |
| ss_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.3 |
| ss_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.06 |
| ss_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.51 |
| ss_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.26 |
| ss_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.04 |
| ff_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.18 |
| ff_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.79 |
| ff_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.48 |
| ff_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.66 |
| ff_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.33 |
| ff_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.06 |
| ff_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.51 |
| ff_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.22 |
| ff_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.98 |
| sf_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.92 |
| sf_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.48 |
| sf_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.15 |
| sf_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.32 |
| sf_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.95 |
| sf_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.66 |
| sf_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 92.1 |
| sf_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.78 |
| sf_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.53 |
| fs_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 85.96 |
| fs_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 85.64 |
| fs_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 85.38 |
| fs_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 87.67 |
| fs_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 87.4 |
| fs_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 87.18 |
| fs_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.7 |
| fs_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.47 |
| fs_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.28 |
| tt_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.22 |
| tt_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 87.84 |
| tt_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 87.54 |
| tt_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.73 |
| tt_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.42 |
| tt_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.2 |
| tt_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.6 |
| tt_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.37 |
| tt_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.14 |

- schematic: unmet; worst condition tt_mm_27C_1.8V_mc28 (cmrr_db) = 65.96 dB, margin -4.044 dB, run `study/sch/tt_mm_27C_1.8V_mc/20261218T005524Z`
- extracted (R+C): unmet; worst condition tt_mm_27C_1.8V_mc32 (cmrr_db) = 65.07 dB, margin -4.934 dB, run `study/pex/tt_mm_27C_1.8V_mc/20261218T005524Z`

### PSRR (dB), limit >= 60 dB (stretch: gates nothing)

CMRR is the differential gain over the gain from the input common mode to the differential output, at 1 Hz (AC at Vod = 0, a DC servo holding the operating point); PSRR is the differential gain over the gain from VDD to the differential output at the specification's 1 kHz. Both are finite only through asymmetry, so these rows are judged on the Monte Carlo samples (mismatch); the PVT conditions are printed as information: in the schematic the circuit is symmetric there and the CM- or VDD-to-differential gain lies below the bench's resolution (input-referred 1e-7, i.e. above 140 dB), which is written as 'null' with that note, never as a number; in the extracted view the layout's parasitic asymmetry alone sets them. Each figure is held against an independent one in dB (3 dB) and in sign: the DC servo holding Vod = 0 while the input common mode, or VDD, steps by +-20 mV (input-referred: CMRR = dVicm / dVid, PSRR = dVDD / dVid); PSRR at 1 kHz is also held against the same AC curve at 1 Hz, which checks that the dominant pole lies far enough above 1 kHz for the DC and 1 kHz figures to agree. The VDD to output common-mode gain at 1 kHz is printed as information (checked against the same VDD step's change of the output common mode). VCM and IBIAS come from ideal bench sources that do not move with VDD, so PSRR here is the OTA's own, without its references'. Stretch rows are measured and printed; they gate nothing.

Judged per Monte Carlo sample (samples: sch 40, pex 40; the worst of a short Monte Carlo is no yield figure); the PVT conditions below the samples are information.

| condition | schematic | extracted |
|---|---|---|
| tt_mm_27C_1.8V_mc00 | 81.68 pass | 85.1 pass |
| tt_mm_27C_1.8V_mc01 | 86.11 pass | 93.17 pass |
| tt_mm_27C_1.8V_mc02 | 83.82 pass | 74.46 pass |
| tt_mm_27C_1.8V_mc03 | 85.65 pass | 75.33 pass |
| tt_mm_27C_1.8V_mc04 | 94.64 pass | 93.8 pass |
| tt_mm_27C_1.8V_mc05 | 85.56 pass | 77.96 pass |
| tt_mm_27C_1.8V_mc06 | 97.06 pass | 77.15 pass |
| tt_mm_27C_1.8V_mc07 | 80.55 pass | 88.4 pass |
| tt_mm_27C_1.8V_mc08 | 87.93 pass | 79.82 pass |
| tt_mm_27C_1.8V_mc09 | 88.58 pass | 96.55 pass |
| tt_mm_27C_1.8V_mc10 | 82.73 pass | 79.46 pass |
| tt_mm_27C_1.8V_mc11 | 90.73 pass | 83.51 pass |
| tt_mm_27C_1.8V_mc12 | 83.3 pass | 76.76 pass |
| tt_mm_27C_1.8V_mc13 | 90.48 pass | 83.88 pass |
| tt_mm_27C_1.8V_mc14 | 84.41 pass | 96.35 pass |
| tt_mm_27C_1.8V_mc15 | 80.47 pass | 86.19 pass |
| tt_mm_27C_1.8V_mc16 | 123.1 pass | 88.1 pass |
| tt_mm_27C_1.8V_mc17 | 87.93 pass | 87.76 pass |
| tt_mm_27C_1.8V_mc18 | 95.79 pass | 82.08 pass |
| tt_mm_27C_1.8V_mc19 | 77.14 pass | 92.96 pass |
| tt_mm_27C_1.8V_mc20 | 97.33 pass | 80.05 pass |
| tt_mm_27C_1.8V_mc21 | 90.44 pass | 78.18 pass |
| tt_mm_27C_1.8V_mc22 | 90.67 pass | 86.39 pass |
| tt_mm_27C_1.8V_mc23 | 83.03 pass | 99.38 pass |
| tt_mm_27C_1.8V_mc24 | 82.05 pass | 88.36 pass |
| tt_mm_27C_1.8V_mc25 | 86.92 pass | 81.75 pass |
| tt_mm_27C_1.8V_mc26 | 84.81 pass | 76.35 pass |
| tt_mm_27C_1.8V_mc27 | 86.97 pass | 86.12 pass |
| tt_mm_27C_1.8V_mc28 | 74.17 pass | 87.08 pass |
| tt_mm_27C_1.8V_mc29 | 78.97 pass | 121.3 pass |
| tt_mm_27C_1.8V_mc30 | 116.7 pass | 82.96 pass |
| tt_mm_27C_1.8V_mc31 | 93.42 pass | 78.4 pass |
| tt_mm_27C_1.8V_mc32 | 87.81 pass | 72.58 pass |
| tt_mm_27C_1.8V_mc33 | 87.05 pass | 78.1 pass |
| tt_mm_27C_1.8V_mc34 | 80.1 pass | 86.49 pass |
| tt_mm_27C_1.8V_mc35 | 82.14 pass | 78.08 pass |
| tt_mm_27C_1.8V_mc36 | 84.89 pass | 111.5 pass |
| tt_mm_27C_1.8V_mc37 | 75.19 pass | 83.24 pass |
| tt_mm_27C_1.8V_mc38 | 85.59 pass | 84.3 pass |
| tt_mm_27C_1.8V_mc39 | 91.08 pass | 92.05 pass |
| ss_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.13 |
| ss_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.21 |
| ss_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.91 |
| ss_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.53 |
| ss_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.03 |
| ss_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.65 |
| ss_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 94.01 |
| ss_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.04 |
| ss_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.55 |
| ff_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.93 |
| ff_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.47 |
| ff_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 92.05 |
| ff_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 92.08 |
| ff_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.26 |
| ff_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.8 |
| ff_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 94.39 |
| ff_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.24 |
| ff_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.69 |
| sf_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 88.52 |
| sf_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.29 |
| sf_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 92.08 |
| sf_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.28 |
| sf_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.1 |
| sf_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.79 |
| sf_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.96 |
| sf_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.12 |
| sf_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.67 |
| fs_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 90.09 |
| fs_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.37 |
| fs_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.9 |
| fs_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 92.15 |
| fs_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.18 |
| fs_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.68 |
| fs_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 94.38 |
| fs_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.16 |
| fs_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.59 |
| tt_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 89.59 |
| tt_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.36 |
| tt_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 92 |
| tt_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 91.84 |
| tt_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.16 |
| tt_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 93.74 |
| tt_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 94.22 |
| tt_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.15 |
| tt_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 95.63 |

- schematic: met; worst condition tt_mm_27C_1.8V_mc28 (psrr_db) = 74.17 dB, margin +14.17 dB, run `study/sch/tt_mm_27C_1.8V_mc/20261218T005524Z`
- extracted (R+C): met; worst condition tt_mm_27C_1.8V_mc32 (psrr_db) = 72.58 dB, margin +12.58 dB, run `study/pex/tt_mm_27C_1.8V_mc/20261218T005524Z`

### area (mm2), limit <= 0.02 mm2 (stretch: gates nothing)

The area is the bounding box of the layout drawn by Magic, as the layout step records it, held against the bounding box of the GDS's top cell read with KLayout; the two must agree within 1 %, or the row is not run. A missing or garbled layout record (or one without the GDS's box and top cell) makes the row not run, with the reason.

- layout record `build/ota_cmfb_divider/ota_cmfb_divider.layout.json`, GDS `build/ota_cmfb_divider/ota_cmfb_divider.gds`
- Magic bounding box [0.0, 0.0, 103.65, 195.14] um: 0.02023 mm2; KLayout top cell ota_cmfb_divider bounding box [0.0, -0.125, 103.775, 195.14] um: 0.02026 mm2; 0.184 % apart (tolerance 1 %)
- unmet: 0.02023 mm2 (GDS 0.02026 mm2), margin -0.0002263

## Project checks (not rows of the specification; they gate CI)

- output common mode at Vod = 0 (project check of the CMFB loop; not a row of the specification), window 0.9 +- 0.04 V: met
  - schematic: worst tt_mm_27C_1.8V_mc39 = 0.8855 V, margin +0.02552 V, run `study/sch/tt_mm_27C_1.8V_mc/20261218T005524Z`
  - extracted (R+C): worst tt_mm_27C_1.8V_mc17 = 0.9186 V, margin +0.02138 V, run `study/pex/tt_mm_27C_1.8V_mc/20261218T005524Z`
- common-mode loop phase margin at Vod = 0, +0.8 and -0.8 V (project check of the CMFB loop; not a row of the specification), limit >= 45 deg: met
  - schematic: worst sf_125C_1.62V pos = 74.82 deg, margin +29.82 deg, run `study/sch/sf_125C_1.62V/20261218T005524Z`
  - extracted (R+C): worst sf_125C_1.62V neg = 70.39 deg, margin +25.39 deg, run `study/pex/sf_125C_1.62V/20261218T005524Z`

## Common-mode loop (project figures)

The project's own figures (the specification binds no row to them). Loop gain: the bench copy of the DUT has the gate or bulk terminals that sense OUTP and OUTN moved to a probe node per side, joined back to the output by a series voltage injection, with a shunt current injection at the sense node. Four AC runs per servo point (voltage, then current, on each side alone) give the admittance matrix of the network seen from the probe's four nodes; the loop gain T of the two breaks together is det(Ycl)/det(Y0) - 1 (Ycl: the closed loop's node admittance; Y0: the same with the forward transmission replaced by the reverse one), exact whether or not the two sides are alike. Shown: T at the lowest frequency (1 Hz), its unity-gain frequency and phase margin; in brackets the independent phase margin: Middlebrook's voltage and current injections combined on each side alone, the two combined as one control node carrying the loop implies. In the last column, as information, Middlebrook's formula on the same injection on both sides (the common-mode injection): at Vod = 0 the circuit is symmetric and it equals T; at Vod = +-0.8 V the two sides differ and it is a single-loop view that need not describe the loop. Capacitors from the control node to the outputs, where a cell has them, stay connected (a local loop inside the one broken here). Step (at Vod = 0): VCM steps by 5 mV: overshoot in % of the output common mode's final change, recovery to within 5 % of it, with the linear prediction from the AC response in brackets; then both outputs are pulled toward VSS and later toward VDD by a 1 mA current pulse (limited near the rail) for 200 ns and released: recovery to within 5 mV of the output common mode before the pull, with the closed-loop instance's (measured by ngspice) in brackets, and the extreme output common mode reached after release. A response that does not recover fails the bench.

| condition | view | point | loop gain at 1 Hz (dB) | unity-gain (MHz) | phase margin (deg) | common-mode injection: gain (dB), phase margin (deg) |
|---|---|---|---|---|---|---|
| ss_m40C_1.62V | sch | zero | 99.73 | 7.347 | 75.08 (75.08) | 99.73, 75.08 |
| ss_m40C_1.62V | sch | pos | 89.62 | 5.942 | 78.68 (78.68) | 13.04, none |
| ss_m40C_1.62V | sch | neg | 89.62 | 5.942 | 78.68 (78.68) | 13.04, none |
| ss_m40C_1.8V | sch | zero | 100.8 | 7.496 | 75.34 (75.34) | 100.8, 75.34 |
| ss_m40C_1.8V | sch | pos | 95.83 | 6.133 | 78.76 (78.76) | 60.31, none |
| ss_m40C_1.8V | sch | neg | 95.83 | 6.133 | 78.76 (78.76) | 60.31, none |
| ss_m40C_1.98V | sch | zero | 101.3 | 7.618 | 75.54 (75.54) | 101.3, 75.54 |
| ss_m40C_1.98V | sch | pos | 96.39 | 6.272 | 78.84 (78.84) | 21.95, 78.87 |
| ss_m40C_1.98V | sch | neg | 96.39 | 6.272 | 78.84 (78.84) | 21.95, 78.87 |
| ss_27C_1.62V | sch | zero | 98.57 | 6.31 | 75.57 (75.57) | 98.57, 75.57 |
| ss_27C_1.62V | sch | pos | 89.37 | 5.683 | 76.87 (76.87) | 18.33, none |
| ss_27C_1.62V | sch | neg | 89.37 | 5.683 | 76.87 (76.87) | 18.33, none |
| ss_27C_1.8V | sch | zero | 99.73 | 6.417 | 75.76 (75.76) | 99.73, 75.76 |
| ss_27C_1.8V | sch | pos | 94.74 | 5.876 | 77.09 (77.09) | 37.29, none |
| ss_27C_1.8V | sch | neg | 94.74 | 5.876 | 77.09 (77.09) | 37.29, none |
| ss_27C_1.98V | sch | zero | 100.4 | 6.507 | 75.91 (75.91) | 100.4, 75.91 |
| ss_27C_1.98V | sch | pos | 95.94 | 5.977 | 77.19 (77.19) | 30.31, 77.21 |
| ss_27C_1.98V | sch | neg | 95.94 | 5.977 | 77.19 (77.19) | 30.31, 77.21 |
| ss_125C_1.62V | sch | zero | 94.9 | 5.41 | 75.35 (75.35) | 94.9, 75.35 |
| ss_125C_1.62V | sch | pos | 84.84 | 5.104 | 75.39 (75.39) | 24.6, none |
| ss_125C_1.62V | sch | neg | 84.84 | 5.104 | 75.39 (75.39) | 24.6, none |
| ss_125C_1.8V | sch | zero | 96.46 | 5.484 | 75.51 (75.51) | 96.46, 75.51 |
| ss_125C_1.8V | sch | pos | 88.24 | 5.302 | 75.88 (75.88) | 32.53, none |
| ss_125C_1.8V | sch | neg | 88.24 | 5.302 | 75.88 (75.88) | 32.53, none |
| ss_125C_1.98V | sch | zero | 97.31 | 5.548 | 75.66 (75.66) | 97.31, 75.66 |
| ss_125C_1.98V | sch | pos | 92.33 | 5.374 | 76.04 (76.04) | 36.88, 76.04 |
| ss_125C_1.98V | sch | neg | 92.33 | 5.374 | 76.04 (76.04) | 36.88, 76.04 |
| ff_m40C_1.62V | sch | zero | 96.11 | 6.868 | 76.31 (76.31) | 96.11, 76.31 |
| ff_m40C_1.62V | sch | pos | 88.6 | 6.26 | 77.54 (77.54) | 20.09, none |
| ff_m40C_1.62V | sch | neg | 88.6 | 6.26 | 77.54 (77.54) | 20.09, none |
| ff_m40C_1.8V | sch | zero | 96.97 | 6.998 | 76.55 (76.55) | 96.97, 76.55 |
| ff_m40C_1.8V | sch | pos | 93.91 | 6.427 | 77.78 (77.78) | 41.48, none |
| ff_m40C_1.8V | sch | neg | 93.91 | 6.427 | 77.78 (77.78) | 41.48, none |
| ff_m40C_1.98V | sch | zero | 97.48 | 7.11 | 76.75 (76.75) | 97.48, 76.75 |
| ff_m40C_1.98V | sch | pos | 95.14 | 6.552 | 77.9 (77.9) | 44.22, 77.92 |
| ff_m40C_1.98V | sch | neg | 95.14 | 6.552 | 77.9 (77.9) | 44.22, 77.92 |
| ff_27C_1.62V | sch | zero | 94.21 | 5.901 | 76.73 (76.73) | 94.21, 76.73 |
| ff_27C_1.62V | sch | pos | 86.37 | 5.614 | 76.96 (76.96) | 24.28, none |
| ff_27C_1.62V | sch | neg | 86.37 | 5.614 | 76.96 (76.96) | 24.28, none |
| ff_27C_1.8V | sch | zero | 95.25 | 5.996 | 76.92 (76.92) | 95.25, 76.92 |
| ff_27C_1.8V | sch | pos | 91.51 | 5.778 | 77.36 (77.36) | 41.05, none |
| ff_27C_1.8V | sch | neg | 91.51 | 5.778 | 77.36 (77.36) | 41.05, none |
| ff_27C_1.98V | sch | zero | 95.87 | 6.079 | 77.07 (77.07) | 95.87, 77.07 |
| ff_27C_1.98V | sch | pos | 93.34 | 5.867 | 77.49 (77.49) | 47.34, 77.5 |
| ff_27C_1.98V | sch | neg | 93.34 | 5.867 | 77.49 (77.49) | 47.34, 77.5 |
| ff_125C_1.62V | sch | zero | 89.2 | 4.979 | 76.75 (76.75) | 89.2, 76.75 |
| ff_125C_1.62V | sch | pos | 80.27 | 4.787 | 76.46 (76.46) | 28.18, none |
| ff_125C_1.62V | sch | neg | 80.27 | 4.787 | 76.46 (76.46) | 28.18, none |
| ff_125C_1.8V | sch | zero | 90.66 | 5.046 | 76.91 (76.91) | 90.66, 76.91 |
| ff_125C_1.8V | sch | pos | 83.84 | 4.959 | 77.02 (77.02) | 36.18, none |
| ff_125C_1.8V | sch | neg | 83.84 | 4.959 | 77.02 (77.02) | 36.18, none |
| ff_125C_1.98V | sch | zero | 91.48 | 5.105 | 77.03 (77.03) | 91.48, 77.03 |
| ff_125C_1.98V | sch | pos | 87.77 | 5.023 | 77.18 (77.18) | 46.23, 77.18 |
| ff_125C_1.98V | sch | neg | 87.77 | 5.023 | 77.18 (77.18) | 46.23, 77.18 |
| sf_m40C_1.62V | sch | zero | 99.87 | 7.591 | 75.17 (75.17) | 99.87, 75.17 |
| sf_m40C_1.62V | sch | pos | 92.63 | 7.018 | 76.25 (76.25) | 21.33, none |
| sf_m40C_1.62V | sch | neg | 92.63 | 7.018 | 76.25 (76.25) | 21.33, none |
| sf_m40C_1.8V | sch | zero | 101 | 7.767 | 75.42 (75.42) | 101, 75.42 |
| sf_m40C_1.8V | sch | pos | 97.98 | 7.231 | 76.54 (76.53) | 42.07, none |
| sf_m40C_1.8V | sch | neg | 97.98 | 7.231 | 76.54 (76.53) | 42.07, none |
| sf_m40C_1.98V | sch | zero | 101.5 | 7.902 | 75.62 (75.62) | 101.5, 75.62 |
| sf_m40C_1.98V | sch | pos | 99.25 | 7.379 | 76.67 (76.67) | 45.61, 76.68 |
| sf_m40C_1.98V | sch | neg | 99.25 | 7.379 | 76.67 (76.67) | 45.61, 76.68 |
| sf_27C_1.62V | sch | zero | 99.45 | 6.544 | 75.6 (75.6) | 99.45, 75.6 |
| sf_27C_1.62V | sch | pos | 91.62 | 6.255 | 75.7 (75.7) | 25.07, none |
| sf_27C_1.62V | sch | neg | 91.62 | 6.255 | 75.7 (75.7) | 25.07, none |
| sf_27C_1.8V | sch | zero | 100.6 | 6.669 | 75.78 (75.78) | 100.6, 75.78 |
| sf_27C_1.8V | sch | pos | 96.77 | 6.458 | 76.18 (76.18) | 41.55, none |
| sf_27C_1.8V | sch | neg | 96.77 | 6.458 | 76.18 (76.18) | 41.55, none |
| sf_27C_1.98V | sch | zero | 101.2 | 6.768 | 75.94 (75.94) | 101.2, 75.94 |
| sf_27C_1.98V | sch | pos | 98.67 | 6.563 | 76.32 (76.32) | 47.66, 76.33 |
| sf_27C_1.98V | sch | neg | 98.67 | 6.563 | 76.32 (76.32) | 47.66, 76.33 |
| sf_125C_1.62V | sch | zero | 97.13 | 5.668 | 75.24 (75.24) | 97.13, 75.24 |
| sf_125C_1.62V | sch | pos | 87.95 | 5.452 | 74.82 (74.82) | 28.48, none |
| sf_125C_1.62V | sch | neg | 87.95 | 5.452 | 74.82 (74.82) | 28.48, none |
| sf_125C_1.8V | sch | zero | 98.63 | 5.753 | 75.39 (75.39) | 98.63, 75.39 |
| sf_125C_1.8V | sch | pos | 91.45 | 5.662 | 75.51 (75.51) | 36.22, none |
| sf_125C_1.8V | sch | neg | 91.45 | 5.662 | 75.51 (75.51) | 36.22, none |
| sf_125C_1.98V | sch | zero | 99.45 | 5.823 | 75.53 (75.53) | 99.45, 75.53 |
| sf_125C_1.98V | sch | pos | 95.57 | 5.738 | 75.68 (75.68) | 45.57, 75.68 |
| sf_125C_1.98V | sch | neg | 95.57 | 5.738 | 75.68 (75.68) | 45.57, 75.68 |
| fs_m40C_1.62V | sch | zero | 89.83 | 6.164 | 77.14 (77.14) | 89.83, 77.14 |
| fs_m40C_1.62V | sch | pos | 79.29 | 4.829 | 80.74 (80.74) | 11.88, none |
| fs_m40C_1.62V | sch | neg | 79.29 | 4.829 | 80.74 (80.74) | 11.88, none |
| fs_m40C_1.8V | sch | zero | 90.76 | 6.279 | 77.36 (77.36) | 90.76, 77.36 |
| fs_m40C_1.8V | sch | pos | 86.13 | 4.981 | 80.69 (80.69) | 33.03, none |
| fs_m40C_1.8V | sch | neg | 86.13 | 4.981 | 80.69 (80.69) | 33.03, none |
| fs_m40C_1.98V | sch | zero | 91.33 | 6.381 | 77.53 (77.53) | 91.33, 77.53 |
| fs_m40C_1.98V | sch | pos | 87.63 | 5.099 | 80.73 (80.73) | 36.04, 80.76 |
| fs_m40C_1.98V | sch | neg | 87.63 | 5.099 | 80.73 (80.73) | 36.04, 80.76 |
| fs_27C_1.62V | sch | zero | 86.15 | 5.143 | 77.88 (77.88) | 86.15, 77.88 |
| fs_27C_1.62V | sch | pos | 76.86 | 4.567 | 79.37 (79.37) | 17.32, none |
| fs_27C_1.62V | sch | neg | 76.86 | 4.567 | 79.37 (79.37) | 17.32, none |
| fs_27C_1.8V | sch | zero | 87.29 | 5.229 | 78.03 (78.03) | 87.29, 78.03 |
| fs_27C_1.8V | sch | pos | 82.69 | 4.724 | 79.3 (79.3) | 33.83, none |
| fs_27C_1.8V | sch | neg | 82.69 | 4.724 | 79.3 (79.3) | 33.83, none |
| fs_27C_1.98V | sch | zero | 87.99 | 5.307 | 78.15 (78.15) | 87.99, 78.15 |
| fs_27C_1.98V | sch | pos | 84.79 | 4.813 | 79.37 (79.37) | 40.58, 79.38 |
| fs_27C_1.98V | sch | neg | 84.79 | 4.813 | 79.37 (79.37) | 40.58, 79.38 |
| fs_125C_1.62V | sch | zero | 79.45 | 4.04 | 78.66 (78.66) | 79.45, 78.66 |
| fs_125C_1.62V | sch | pos | 69.66 | 3.792 | 79.08 (79.09) | 23.95, none |
| fs_125C_1.62V | sch | neg | 69.66 | 3.792 | 79.08 (79.09) | 23.95, none |
| fs_125C_1.8V | sch | zero | 81.05 | 4.105 | 78.75 (78.75) | 81.05, 78.75 |
| fs_125C_1.8V | sch | pos | 73.39 | 3.951 | 79.1 (79.1) | 31.86, none |
| fs_125C_1.8V | sch | neg | 73.39 | 3.951 | 79.1 (79.1) | 31.86, none |
| fs_125C_1.98V | sch | zero | 81.98 | 4.163 | 78.82 (78.82) | 81.98, 78.82 |
| fs_125C_1.98V | sch | pos | 77.76 | 4.017 | 79.17 (79.17) | 41.01, 79.18 |
| fs_125C_1.98V | sch | neg | 77.76 | 4.017 | 79.17 (79.17) | 41.01, 79.18 |
| tt_m40C_1.62V | sch | zero | 98.21 | 7.147 | 75.64 (75.64) | 98.21, 75.64 |
| tt_m40C_1.62V | sch | pos | 89.7 | 6.191 | 77.84 (77.84) | 16.45, none |
| tt_m40C_1.62V | sch | neg | 89.7 | 6.191 | 77.84 (77.84) | 16.45, none |
| tt_m40C_1.8V | sch | zero | 99.17 | 7.286 | 75.88 (75.88) | 99.17, 75.88 |
| tt_m40C_1.8V | sch | pos | 95.53 | 6.371 | 78.02 (78.02) | 37.16, none |
| tt_m40C_1.8V | sch | neg | 95.53 | 6.371 | 78.02 (78.02) | 37.16, none |
| tt_m40C_1.98V | sch | zero | 99.71 | 7.403 | 76.07 (76.07) | 99.71, 76.07 |
| tt_m40C_1.98V | sch | pos | 96.88 | 6.505 | 78.12 (78.12) | 41.17, 78.13 |
| tt_m40C_1.98V | sch | neg | 96.88 | 6.505 | 78.12 (78.12) | 41.17, 78.13 |
| tt_27C_1.62V | sch | zero | 96.72 | 6.138 | 76.09 (76.09) | 96.72, 76.09 |
| tt_27C_1.62V | sch | pos | 88.36 | 5.709 | 76.72 (76.73) | 21.4, none |
| tt_27C_1.62V | sch | neg | 88.36 | 5.709 | 76.72 (76.73) | 21.4, none |
| tt_27C_1.8V | sch | zero | 97.83 | 6.238 | 76.29 (76.29) | 97.83, 76.29 |
| tt_27C_1.8V | sch | pos | 93.71 | 5.888 | 77.06 (77.06) | 37.78, none |
| tt_27C_1.8V | sch | neg | 93.71 | 5.888 | 77.06 (77.06) | 37.78, none |
| tt_27C_1.98V | sch | zero | 98.48 | 6.324 | 76.45 (76.45) | 98.48, 76.45 |
| tt_27C_1.98V | sch | pos | 95.67 | 5.984 | 77.19 (77.19) | 44.53, 77.19 |
| tt_27C_1.98V | sch | neg | 95.67 | 5.984 | 77.19 (77.19) | 44.53, 77.19 |
| tt_125C_1.62V | sch | zero | 92.42 | 5.227 | 75.96 (75.96) | 92.42, 75.96 |
| tt_125C_1.62V | sch | pos | 83.02 | 4.988 | 75.79 (75.8) | 26.58, none |
| tt_125C_1.62V | sch | neg | 83.02 | 4.988 | 75.79 (75.8) | 26.58, none |
| tt_125C_1.8V | sch | zero | 93.93 | 5.297 | 76.12 (76.12) | 93.93, 76.12 |
| tt_125C_1.8V | sch | pos | 86.57 | 5.173 | 76.33 (76.33) | 34.37, none |
| tt_125C_1.8V | sch | neg | 86.57 | 5.173 | 76.33 (76.33) | 34.37, none |
| tt_125C_1.98V | sch | zero | 94.77 | 5.358 | 76.26 (76.26) | 94.77, 76.26 |
| tt_125C_1.98V | sch | pos | 90.76 | 5.241 | 76.49 (76.49) | 43.72, 76.49 |
| tt_125C_1.98V | sch | neg | 90.76 | 5.241 | 76.49 (76.49) | 43.72, 76.49 |
| ss_m40C_1.62V | pex | zero | 99.43 | 5.193 | 72.87 (73.1) | 99.43, 73 |
| ss_m40C_1.62V | pex | pos | 89.28 | 4.167 | 75.4 (75.54) | 12.42, none |
| ss_m40C_1.62V | pex | neg | 89.29 | 4.143 | 75.09 (75.24) | 12.43, none |
| ss_m40C_1.8V | pex | zero | 100.5 | 5.295 | 73.14 (73.37) | 100.5, 73.26 |
| ss_m40C_1.8V | pex | pos | 95.78 | 4.299 | 75.47 (75.62) | 55.88, 75.66 |
| ss_m40C_1.8V | pex | neg | 95.79 | 4.275 | 75.18 (75.33) | 54.93, 75.21 |
| ss_m40C_1.98V | pex | zero | 101 | 5.379 | 73.36 (73.58) | 101, 73.48 |
| ss_m40C_1.98V | pex | pos | 96.49 | 4.392 | 75.59 (75.75) | 21.21, 75.81 |
| ss_m40C_1.98V | pex | neg | 96.49 | 4.369 | 75.31 (75.46) | 21.2, 75.37 |
| ss_27C_1.62V | pex | zero | 98.27 | 4.472 | 72.57 (72.79) | 98.27, 72.7 |
| ss_27C_1.62V | pex | pos | 88.84 | 4 | 73.43 (73.62) | 17.76, none |
| ss_27C_1.62V | pex | neg | 88.84 | 3.993 | 73.19 (73.38) | 17.76, none |
| ss_27C_1.8V | pex | zero | 99.44 | 4.545 | 72.77 (73) | 99.44, 72.9 |
| ss_27C_1.8V | pex | pos | 94.37 | 4.142 | 73.64 (73.83) | 37.43, none |
| ss_27C_1.8V | pex | neg | 94.37 | 4.133 | 73.47 (73.67) | 37.49, none |
| ss_27C_1.98V | pex | zero | 100.1 | 4.606 | 72.94 (73.16) | 100.1, 73.06 |
| ss_27C_1.98V | pex | pos | 95.74 | 4.21 | 73.77 (73.96) | 29.42, 73.94 |
| ss_27C_1.98V | pex | neg | 95.74 | 4.201 | 73.61 (73.81) | 29.4, 73.7 |
| ss_125C_1.62V | pex | zero | 94.55 | 3.84 | 71.53 (71.75) | 94.55, 71.65 |
| ss_125C_1.62V | pex | pos | 84.03 | 3.605 | 71.28 (71.48) | 24.22, none |
| ss_125C_1.62V | pex | neg | 84.03 | 3.608 | 71.04 (71.24) | 24.22, none |
| ss_125C_1.8V | pex | zero | 96.11 | 3.89 | 71.71 (71.93) | 96.11, 71.83 |
| ss_125C_1.8V | pex | pos | 87.45 | 3.75 | 71.85 (72.06) | 32.24, none |
| ss_125C_1.8V | pex | neg | 87.45 | 3.748 | 71.75 (71.96) | 32.26, none |
| ss_125C_1.98V | pex | zero | 96.96 | 3.932 | 71.87 (72.09) | 96.96, 71.99 |
| ss_125C_1.98V | pex | pos | 91.86 | 3.799 | 72.03 (72.24) | 35.71, 72.17 |
| ss_125C_1.98V | pex | neg | 91.86 | 3.797 | 71.93 (72.14) | 35.69, 72.04 |
| ff_m40C_1.62V | pex | zero | 95.97 | 4.861 | 73.83 (74.06) | 95.97, 73.96 |
| ff_m40C_1.62V | pex | pos | 88.33 | 4.408 | 74.61 (74.81) | 19.39, none |
| ff_m40C_1.62V | pex | neg | 88.33 | 4.399 | 74.44 (74.63) | 19.4, none |
| ff_m40C_1.8V | pex | zero | 96.85 | 4.95 | 74.12 (74.34) | 96.85, 74.25 |
| ff_m40C_1.8V | pex | pos | 93.76 | 4.526 | 74.9 (75.1) | 40.96, none |
| ff_m40C_1.8V | pex | neg | 93.77 | 4.516 | 74.75 (74.95) | 41.02, none |
| ff_m40C_1.98V | pex | zero | 97.36 | 5.027 | 74.35 (74.58) | 97.36, 74.48 |
| ff_m40C_1.98V | pex | pos | 95.01 | 4.612 | 75.07 (75.27) | 43.05, 75.24 |
| ff_m40C_1.98V | pex | neg | 95.01 | 4.602 | 74.93 (75.12) | 43, 75.02 |
| ff_27C_1.62V | pex | zero | 94.05 | 4.187 | 73.5 (73.72) | 94.05, 73.63 |
| ff_27C_1.62V | pex | pos | 86.07 | 3.966 | 73.44 (73.64) | 23.87, none |
| ff_27C_1.62V | pex | neg | 86.07 | 3.965 | 73.27 (73.47) | 23.87, none |
| ff_27C_1.8V | pex | zero | 95.1 | 4.252 | 73.71 (73.94) | 95.1, 73.85 |
| ff_27C_1.8V | pex | pos | 91.22 | 4.088 | 73.91 (74.12) | 40.52, none |
| ff_27C_1.8V | pex | neg | 91.22 | 4.084 | 73.82 (74.03) | 40.55, none |
| ff_27C_1.98V | pex | zero | 95.72 | 4.308 | 73.9 (74.12) | 95.72, 74.03 |
| ff_27C_1.98V | pex | pos | 93.11 | 4.148 | 74.08 (74.29) | 46.14, 74.23 |
| ff_27C_1.98V | pex | neg | 93.11 | 4.145 | 73.99 (74.2) | 46.1, 74.1 |
| ff_125C_1.62V | pex | zero | 88.99 | 3.538 | 72.67 (72.89) | 88.99, 72.8 |
| ff_125C_1.62V | pex | pos | 79.79 | 3.39 | 72.09 (72.29) | 28.04, none |
| ff_125C_1.62V | pex | neg | 79.79 | 3.394 | 71.89 (72.09) | 28.05, none |
| ff_125C_1.8V | pex | zero | 90.47 | 3.584 | 72.84 (73.07) | 90.47, 72.97 |
| ff_125C_1.8V | pex | pos | 83.25 | 3.517 | 72.79 (73.01) | 35.76, none |
| ff_125C_1.8V | pex | neg | 83.26 | 3.516 | 72.72 (72.93) | 35.78, none |
| ff_125C_1.98V | pex | zero | 91.29 | 3.624 | 72.99 (73.21) | 91.29, 73.12 |
| ff_125C_1.98V | pex | pos | 87.4 | 3.561 | 72.98 (73.2) | 45.05, 73.12 |
| ff_125C_1.98V | pex | neg | 87.41 | 3.56 | 72.91 (73.13) | 45.03, 73.03 |
| sf_m40C_1.62V | pex | zero | 99.9 | 5.357 | 72.72 (72.94) | 99.91, 72.84 |
| sf_m40C_1.62V | pex | pos | 92.7 | 4.929 | 73.41 (73.61) | 20.66, none |
| sf_m40C_1.62V | pex | neg | 92.71 | 4.92 | 73.25 (73.45) | 20.67, none |
| sf_m40C_1.8V | pex | zero | 101.1 | 5.479 | 73.04 (73.26) | 101.1, 73.16 |
| sf_m40C_1.8V | pex | pos | 98.12 | 5.078 | 73.78 (73.99) | 40.67, none |
| sf_m40C_1.8V | pex | neg | 98.12 | 5.069 | 73.65 (73.85) | 40.74, none |
| sf_m40C_1.98V | pex | zero | 101.6 | 5.572 | 73.29 (73.52) | 101.6, 73.41 |
| sf_m40C_1.98V | pex | pos | 99.41 | 5.179 | 73.97 (74.18) | 45.85, 74.12 |
| sf_m40C_1.98V | pex | neg | 99.41 | 5.17 | 73.84 (74.05) | 45.76, 73.93 |
| sf_27C_1.62V | pex | zero | 99.47 | 4.629 | 72.44 (72.66) | 99.47, 72.56 |
| sf_27C_1.62V | pex | pos | 91.61 | 4.407 | 72.24 (72.45) | 24.71, none |
| sf_27C_1.62V | pex | neg | 91.62 | 4.406 | 72.07 (72.28) | 24.71, none |
| sf_27C_1.8V | pex | zero | 100.7 | 4.715 | 72.67 (72.9) | 100.7, 72.8 |
| sf_27C_1.8V | pex | pos | 96.74 | 4.555 | 72.85 (73.07) | 40.61, none |
| sf_27C_1.8V | pex | neg | 96.74 | 4.551 | 72.76 (72.98) | 40.64, none |
| sf_27C_1.98V | pex | zero | 101.3 | 4.782 | 72.87 (73.09) | 101.3, 72.99 |
| sf_27C_1.98V | pex | pos | 98.7 | 4.626 | 73.04 (73.25) | 47.48, 73.17 |
| sf_27C_1.98V | pex | neg | 98.7 | 4.623 | 72.95 (73.16) | 47.43, 73.05 |
| sf_125C_1.62V | pex | zero | 97.11 | 4.013 | 71.36 (71.58) | 97.11, 71.48 |
| sf_125C_1.62V | pex | pos | 87.73 | 3.846 | 70.6 (70.8) | 28.38, none |
| sf_125C_1.62V | pex | neg | 87.73 | 3.85 | 70.39 (70.59) | 28.38, none |
| sf_125C_1.8V | pex | zero | 98.64 | 4.072 | 71.55 (71.77) | 98.64, 71.66 |
| sf_125C_1.8V | pex | pos | 91.11 | 4 | 71.49 (71.71) | 35.7, none |
| sf_125C_1.8V | pex | neg | 91.12 | 3.999 | 71.41 (71.63) | 35.72, none |
| sf_125C_1.98V | pex | zero | 99.48 | 4.119 | 71.71 (71.93) | 99.48, 71.83 |
| sf_125C_1.98V | pex | pos | 95.43 | 4.052 | 71.69 (71.91) | 44.94, 71.82 |
| sf_125C_1.98V | pex | neg | 95.43 | 4.051 | 71.62 (71.84) | 44.92, 71.73 |
| fs_m40C_1.62V | pex | zero | 88.83 | 4.37 | 74.46 (74.68) | 88.83, 74.6 |
| fs_m40C_1.62V | pex | pos | 77.79 | 3.408 | 76.78 (76.91) | 11.31, none |
| fs_m40C_1.62V | pex | neg | 77.8 | 3.387 | 76.43 (76.57) | 11.32, none |
| fs_m40C_1.8V | pex | zero | 89.74 | 4.448 | 74.69 (74.91) | 89.74, 74.83 |
| fs_m40C_1.8V | pex | pos | 85.01 | 3.514 | 76.69 (76.83) | 35.43, none |
| fs_m40C_1.8V | pex | neg | 85.02 | 3.493 | 76.36 (76.5) | 35.52, none |
| fs_m40C_1.98V | pex | zero | 90.29 | 4.517 | 74.87 (75.1) | 90.29, 75.01 |
| fs_m40C_1.98V | pex | pos | 86.54 | 3.593 | 76.8 (76.94) | 32.36, 77.03 |
| fs_m40C_1.98V | pex | neg | 86.55 | 3.571 | 76.48 (76.62) | 32.31, 76.54 |
| fs_27C_1.62V | pex | zero | 85.17 | 3.66 | 74.22 (74.44) | 85.17, 74.36 |
| fs_27C_1.62V | pex | pos | 75.45 | 3.236 | 75.24 (75.42) | 16.83, none |
| fs_27C_1.62V | pex | neg | 75.45 | 3.229 | 74.99 (75.17) | 16.83, none |
| fs_27C_1.8V | pex | zero | 86.3 | 3.719 | 74.39 (74.61) | 86.3, 74.53 |
| fs_27C_1.8V | pex | pos | 81.47 | 3.352 | 75.1 (75.29) | 34.36, none |
| fs_27C_1.8V | pex | neg | 81.47 | 3.344 | 74.92 (75.11) | 34.4, none |
| fs_27C_1.98V | pex | zero | 86.99 | 3.771 | 74.53 (74.75) | 86.99, 74.67 |
| fs_27C_1.98V | pex | pos | 83.66 | 3.412 | 75.21 (75.4) | 37.43, 75.39 |
| fs_27C_1.98V | pex | neg | 83.67 | 3.404 | 75.04 (75.23) | 37.39, 75.15 |
| fs_125C_1.62V | pex | zero | 78.56 | 2.896 | 73.74 (73.96) | 78.56, 73.89 |
| fs_125C_1.62V | pex | pos | 68.31 | 2.707 | 73.98 (74.16) | 23.66, none |
| fs_125C_1.62V | pex | neg | 68.31 | 2.71 | 73.76 (73.94) | 23.66, none |
| fs_125C_1.8V | pex | zero | 80.16 | 2.939 | 73.87 (74.08) | 80.16, 74.01 |
| fs_125C_1.8V | pex | pos | 71.99 | 2.826 | 73.99 (74.2) | 31.52, none |
| fs_125C_1.8V | pex | neg | 72 | 2.824 | 73.89 (74.1) | 31.54, none |
| fs_125C_1.98V | pex | zero | 81.08 | 2.979 | 73.97 (74.19) | 81.08, 74.12 |
| fs_125C_1.98V | pex | pos | 76.69 | 2.871 | 74.09 (74.29) | 38.96, 74.25 |
| fs_125C_1.98V | pex | neg | 76.7 | 2.869 | 74 (74.2) | 38.94, 74.13 |
| tt_m40C_1.62V | pex | zero | 97.97 | 5.054 | 73.33 (73.55) | 97.98, 73.45 |
| tt_m40C_1.62V | pex | pos | 89.35 | 4.35 | 74.82 (75) | 15.79, none |
| tt_m40C_1.62V | pex | neg | 89.35 | 4.335 | 74.59 (74.77) | 15.79, none |
| tt_m40C_1.8V | pex | zero | 98.94 | 5.15 | 73.59 (73.82) | 98.94, 73.71 |
| tt_m40C_1.8V | pex | pos | 95.34 | 4.477 | 75.03 (75.21) | 37.33, none |
| tt_m40C_1.8V | pex | neg | 95.35 | 4.461 | 74.82 (75) | 37.4, none |
| tt_m40C_1.98V | pex | zero | 99.48 | 5.23 | 73.8 (74.03) | 99.48, 73.93 |
| tt_m40C_1.98V | pex | pos | 96.7 | 4.567 | 75.18 (75.36) | 39.12, 75.36 |
| tt_m40C_1.98V | pex | neg | 96.71 | 4.552 | 74.98 (75.16) | 39.06, 75.05 |
| tt_27C_1.62V | pex | zero | 96.47 | 4.352 | 72.99 (73.21) | 96.47, 73.12 |
| tt_27C_1.62V | pex | pos | 87.91 | 4.026 | 73.29 (73.49) | 20.88, none |
| tt_27C_1.62V | pex | neg | 87.91 | 4.023 | 73.09 (73.29) | 20.88, none |
| tt_27C_1.8V | pex | zero | 97.58 | 4.42 | 73.21 (73.44) | 97.58, 73.35 |
| tt_27C_1.8V | pex | pos | 93.32 | 4.158 | 73.66 (73.87) | 37.53, none |
| tt_27C_1.8V | pex | neg | 93.33 | 4.152 | 73.54 (73.75) | 37.56, none |
| tt_27C_1.98V | pex | zero | 98.22 | 4.479 | 73.4 (73.63) | 98.22, 73.53 |
| tt_27C_1.98V | pex | pos | 95.35 | 4.223 | 73.82 (74.03) | 42.59, 73.97 |
| tt_27C_1.98V | pex | neg | 95.35 | 4.217 | 73.7 (73.91) | 42.55, 73.8 |
| tt_125C_1.62V | pex | zero | 92.1 | 3.712 | 72.04 (72.26) | 92.11, 72.17 |
| tt_125C_1.62V | pex | pos | 82.35 | 3.528 | 71.59 (71.78) | 26.34, none |
| tt_125C_1.62V | pex | neg | 82.35 | 3.531 | 71.37 (71.56) | 26.34, none |
| tt_125C_1.8V | pex | zero | 93.62 | 3.759 | 72.22 (72.44) | 93.62, 72.35 |
| tt_125C_1.8V | pex | pos | 85.83 | 3.664 | 72.24 (72.45) | 34.04, none |
| tt_125C_1.8V | pex | neg | 85.84 | 3.662 | 72.15 (72.37) | 34.06, none |
| tt_125C_1.98V | pex | zero | 94.47 | 3.801 | 72.37 (72.59) | 94.47, 72.5 |
| tt_125C_1.98V | pex | pos | 90.26 | 3.71 | 72.42 (72.63) | 42.13, 72.55 |
| tt_125C_1.98V | pex | neg | 90.27 | 3.709 | 72.33 (72.55) | 42.11, 72.45 |

| condition | view | step overshoot (%) | step recovery (ns) | pull to VSS: recovery (ns), extreme (V) | pull to VDD: recovery (ns), extreme (V) |
|---|---|---|---|---|---|
| ss_m40C_1.62V | sch | 1.851 (1.848) | 45.19 (45.26) | 169.4 (169.4), 0.01485 | 147.3 (147.3), 0.3141 |
| ss_m40C_1.8V | sch | 1.847 (1.844) | 44.54 (44.61) | 166.5 (166.5), 0.01576 | 164.9 (164.9), 1.64 |
| ss_m40C_1.98V | sch | 1.847 (1.845) | 44.01 (44.08) | 164.5 (164.5), 0.01659 | 181.8 (181.8), 1.811 |
| ss_27C_1.62V | sch | 1.725 (1.722) | 53.17 (53.25) | 196.7 (196.7), 0.01519 | 149.9 (150), 0.3031 |
| ss_27C_1.8V | sch | 1.723 (1.721) | 52.51 (52.59) | 195.4 (195.4), 0.01593 | 164.5 (164.5), 1.638 |
| ss_27C_1.98V | sch | 1.724 (1.722) | 51.96 (52.03) | 194.5 (194.5), 0.01664 | 179.7 (179.7), 1.809 |
| ss_125C_1.62V | sch | 1.654 (1.651) | 61.74 (61.86) | 246.6 (246.6), 0.01554 | 155.9 (155.9), 0.3134 |
| ss_125C_1.8V | sch | 1.652 (1.649) | 61.12 (61.24) | 245.8 (245.8), 0.01613 | 168 (168), 1.641 |
| ss_125C_1.98V | sch | 1.652 (1.649) | 60.6 (60.71) | 245.1 (245.1), 0.0167 | 180.9 (180.9), 1.813 |
| ff_m40C_1.62V | sch | 1.705 (1.703) | 49.74 (49.83) | 197.7 (197.7), 0.01514 | 139.9 (139.9), 1.478 |
| ff_m40C_1.8V | sch | 1.707 (1.704) | 49.06 (49.14) | 196.5 (196.5), 0.01599 | 155.9 (155.9), 1.648 |
| ff_m40C_1.98V | sch | 1.71 (1.707) | 48.47 (48.55) | 195.7 (195.7), 0.01673 | 173.6 (173.6), 1.819 |
| ff_27C_1.62V | sch | 1.591 (1.588) | 58.38 (58.5) | 235.9 (235.9), 0.01542 | 147.4 (147.4), 1.476 |
| ff_27C_1.8V | sch | 1.593 (1.591) | 57.67 (57.78) | 234.8 (234.8), 0.01612 | 159.9 (159.9), 1.647 |
| ff_27C_1.98V | sch | 1.597 (1.594) | 57.05 (57.16) | 233.9 (233.9), 0.01674 | 173.7 (173.7), 1.818 |
| ff_125C_1.62V | sch | 1.512 (1.508) | 69.07 (69.28) | 291.3 (291.3), 0.01568 | 161.2 (161.2), 1.48 |
| ff_125C_1.8V | sch | 1.515 (1.511) | 68.36 (68.56) | 290 (290), 0.01624 | 171.8 (171.8), 1.651 |
| ff_125C_1.98V | sch | 1.517 (1.514) | 67.73 (67.93) | 289 (289), 0.01675 | 183.1 (183.1), 1.823 |
| sf_m40C_1.62V | sch | 1.834 (1.832) | 43.89 (43.95) | 172.1 (172.1), 0.01534 | 149.6 (149.6), 0.2584 |
| sf_m40C_1.8V | sch | 1.826 (1.824) | 43.17 (43.23) | 170.2 (170.2), 0.01626 | 166.2 (166.2), 1.647 |
| sf_m40C_1.98V | sch | 1.827 (1.825) | 42.61 (42.66) | 169.1 (169.1), 0.01702 | 182.2 (182.2), 1.818 |
| sf_27C_1.62V | sch | 1.714 (1.712) | 51.42 (51.48) | 198.2 (198.2), 0.01563 | 152.3 (152.3), 0.2329 |
| sf_27C_1.8V | sch | 1.71 (1.708) | 50.69 (50.75) | 197.2 (197.2), 0.01637 | 166.4 (166.4), 0.1598 |
| sf_27C_1.98V | sch | 1.711 (1.709) | 50.12 (50.18) | 196.4 (196.4), 0.01701 | 180.9 (180.9), 1.817 |
| sf_125C_1.62V | sch | 1.652 (1.65) | 58.96 (59.03) | 241.5 (241.5), 0.01589 | 156.8 (156.8), 0.2244 |
| sf_125C_1.8V | sch | 1.648 (1.646) | 58.3 (58.38) | 240.7 (240.6), 0.01648 | 169 (169), 1.648 |
| sf_125C_1.98V | sch | 1.648 (1.645) | 57.78 (57.85) | 240 (240), 0.017 | 182.2 (182.2), 1.821 |
| fs_m40C_1.62V | sch | 1.71 (1.706) | 55.8 (56.03) | 215.9 (215.9), 0.01466 | 143.4 (143.4), 1.473 |
| fs_m40C_1.8V | sch | 1.715 (1.711) | 55 (55.21) | 214.2 (214.2), 0.01546 | 157.2 (157.2), 1.642 |
| fs_m40C_1.98V | sch | 1.72 (1.716) | 54.29 (54.5) | 212.9 (212.9), 0.01618 | 172.3 (172.3), 1.812 |
| fs_27C_1.62V | sch | 1.587 (1.581) | 67.56 (67.92) | 256 (256), 0.01502 | 159 (159), 1.471 |
| fs_27C_1.8V | sch | 1.594 (1.588) | 66.62 (66.97) | 254.3 (254.4), 0.01569 | 169.9 (170), 1.641 |
| fs_27C_1.98V | sch | 1.601 (1.596) | 65.79 (66.13) | 253 (253), 0.01629 | 181.2 (181.2), 1.811 |
| fs_125C_1.62V | sch | 1.447 (1.435) | 86.55 (87.22) | 313.1 (313.1), 0.01539 | 189.7 (189.7), 1.476 |
| fs_125C_1.8V | sch | 1.458 (1.447) | 85.33 (85.97) | 311.3 (311.3), 0.01593 | 199.5 (199.5), 1.646 |
| fs_125C_1.98V | sch | 1.469 (1.458) | 84.24 (84.86) | 309.8 (309.8), 0.01643 | 208.8 (208.8), 1.817 |
| tt_m40C_1.62V | sch | 1.781 (1.779) | 47.08 (47.15) | 180.1 (180.1), 0.01498 | 142.6 (142.6), 0.3224 |
| tt_m40C_1.8V | sch | 1.78 (1.778) | 46.42 (46.5) | 178.2 (178.2), 0.01583 | 159.9 (159.9), 1.644 |
| tt_m40C_1.98V | sch | 1.782 (1.78) | 45.87 (45.94) | 177 (177), 0.01657 | 177.7 (177.7), 1.815 |
| tt_27C_1.62V | sch | 1.659 (1.657) | 55.35 (55.44) | 213.9 (213.9), 0.01529 | 147.6 (147.6), 0.3216 |
| tt_27C_1.8V | sch | 1.661 (1.658) | 54.68 (54.77) | 213 (213), 0.01599 | 161.2 (161.2), 1.642 |
| tt_27C_1.98V | sch | 1.663 (1.661) | 54.1 (54.19) | 212.2 (212.2), 0.01661 | 176 (176), 1.814 |
| tt_125C_1.62V | sch | 1.584 (1.581) | 64.79 (64.94) | 268.2 (268.2), 0.0156 | 156.9 (156.9), 1.476 |
| tt_125C_1.8V | sch | 1.584 (1.581) | 64.15 (64.29) | 267.2 (267.2), 0.01616 | 168.1 (168.1), 1.646 |
| tt_125C_1.98V | sch | 1.586 (1.583) | 63.59 (63.72) | 266.4 (266.4), 0.01667 | 180.2 (180.2), 1.818 |
| ss_m40C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ss_m40C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ss_m40C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ss_27C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ss_27C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ss_27C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ss_125C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ss_125C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ss_125C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ff_m40C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ff_m40C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ff_m40C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ff_27C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ff_27C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ff_27C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ff_125C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ff_125C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| ff_125C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| sf_m40C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| sf_m40C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| sf_m40C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| sf_27C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| sf_27C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| sf_27C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| sf_125C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| sf_125C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| sf_125C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| fs_m40C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| fs_m40C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| fs_m40C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| fs_27C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| fs_27C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| fs_27C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| fs_125C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| fs_125C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| fs_125C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| tt_m40C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| tt_m40C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| tt_m40C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| tt_27C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| tt_27C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| tt_27C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| tt_125C_1.62V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| tt_125C_1.8V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |
| tt_125C_1.98V | pex | not run: not run on this view: the step transient runs on the schematic only (on the extracted netlist it did not finish within the run's time-out) |  |  |  |

## Bulk junction (well) current

Absent: no device of this cell has its bulk on an output net (OUTP, OUTN).

## Rows of other cells (not built here)

- settling of a 0.5 V differential step to 0.1% (binding, <= 45 ns) for int_cmfb_divider, int_cmfb_gatepair, int_cmfb_bulk: not built
- modulator SNDR (binding, >= 72 dB) for mod_cmfb_divider, mod_cmfb_gatepair, mod_cmfb_bulk: not built
- temperature sensor inaccuracy (stretch, no value given) for tsense_dvgs: not built
