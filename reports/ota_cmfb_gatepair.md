# ota_cmfb_gatepair: datasheet

folded-cascode OTA, CMFB (b): two gate-driven differential pairs.

Written by `python -m capshare judge` from the bench results; each figure is held against the specification's row (the specification, Requirements item 2). A view without results is shown as not run and fails the row.

## Runs

- schematic (sch): set `study`, invocation 20261218T022103Z, DUT netlist `build/ota_cmfb_gatepair/ota_cmfb_gatepair.spice` (sha256 3d06596341d81299...); Monte Carlo run `study/sch/tt_mm_27C_1.8V_mc/20261218T022103Z`
- extracted (R+C) (pex): set `study`, invocation 20261218T022103Z, DUT netlist `build/ota_cmfb_gatepair/ota_cmfb_gatepair.pexr.spice` (sha256 98953dea24837676...); Monte Carlo run `study/pex/tt_mm_27C_1.8V_mc/20261218T022103Z`

## Extracted netlist: the reduction and its check

The extracted view's benches simulate Magic's flattened R+C extraction reduced by `capshare/pexreduce.py`: resistors below 1 ohm shorted; then every internal node (no device terminal, no port) of at most 6 resistors whose RC time constant is below 1e-12 s eliminated by a star-mesh transform, exact at DC, its capacitance shared among its neighbours in proportion to their conductances (a pole at 159 GHz or above, far above the unity-gain frequency); parallel elements merged. The full extraction stays the reference: at the nominal condition the same bench runs on it and every figure of its bounds is compared with the reduced netlist's (`capshare/pexcheck.py`); the bounds are the project's own.

Counts: resistors 9518 full, 5863 reduced; capacitors 2923 full, 2037 reduced; 92 device fingers; 1372 nodes left after 3333 eliminated.

Comparison at tt_27C_1.8V (set study): reduced `build/ota_cmfb_gatepair/ota_cmfb_gatepair.pexr.spice` (run `study/pex/tt_27C_1.8V/20261218T022103Z`, 120.9 s CPU) against full `build/ota_cmfb_gatepair/ota_cmfb_gatepair.pex.spice` (run `study/pexfull/tt_27C_1.8V/20261218T022103Z`, 1281 s CPU): every figure within its bound.

| figure | reduced | full | difference | bound | verdict |
|---|---|---|---|---|---|
| gain_db | 65.87 | 65.82 | 0.0463 | 0.2 | ok |
| pm_deg | 73.6 | 73.65 | 0.0517 | 1 | ok |
| vocm_pos_V | 0.6693 | 0.6669 | 0.00242 | 0.003 | ok |
| vocm_neg_V | 0.6694 | 0.667 | 0.00235 | 0.003 | ok |
| vocm_V | 0.6693 | 0.6669 | 0.00242 | 0.003 | ok |
| idd0_uA | 296.6 | 296.8 | 0.0613 % | 1 % | ok |
| idd_pos_uA | 293.1 | 293.2 | 0.0563 % | 1 % | ok |
| idd_neg_uA | 293.1 | 293.2 | 0.0569 % | 1 % | ok |
| idd_uA | 296.6 | 296.8 | 0.0613 % | 1 % | ok |

## How the benches converged and what they cost

Each operating point of the extracted view starts from the schematic's solution at the same condition and servo point (`.nodeset` of every extracted node, mapped by net name); ngspice's fallbacks (dynamic, true or spice3 gmin stepping, source stepping) are counted from its own notes. The schematic's operating points start from nothing and are listed as information. CPU seconds are each ngspice process's own, from the kernel.

- schematic: 45 conditions, 11.55 s CPU per condition on average (greatest 17.29 s); Monte Carlo 40 samples in 67.64 s CPU; operating points that needed a fallback: 53:
  - ss_m40C_1.62V: dynamic_gmin x38, true_gmin x5, source_stepping x5
  - ss_m40C_1.8V: dynamic_gmin x38, true_gmin x10
  - ss_m40C_1.98V: dynamic_gmin x38
  - ss_27C_1.62V: dynamic_gmin x38
  - ss_27C_1.8V: dynamic_gmin x38
  - ss_27C_1.98V: dynamic_gmin x38
  - ss_125C_1.62V: dynamic_gmin x38
  - ss_125C_1.8V: dynamic_gmin x38
  - ss_125C_1.98V: dynamic_gmin x38
  - ff_m40C_1.62V: dynamic_gmin x38, true_gmin x1
  - ff_m40C_1.8V: dynamic_gmin x38, true_gmin x10
  - ff_m40C_1.98V: dynamic_gmin x38, true_gmin x5, source_stepping x5
  - ff_27C_1.62V: dynamic_gmin x38, true_gmin x5
  - ff_27C_1.8V: dynamic_gmin x38
  - ff_27C_1.98V: dynamic_gmin x38
  - ff_125C_1.62V: dynamic_gmin x38
  - ff_125C_1.8V: dynamic_gmin x38
  - ff_125C_1.98V: dynamic_gmin x38
  - sf_m40C_1.62V: dynamic_gmin x38, true_gmin x9, source_stepping x6
  - sf_m40C_1.8V: dynamic_gmin x38, true_gmin x5
  - sf_m40C_1.98V: dynamic_gmin x38
  - sf_27C_1.62V: dynamic_gmin x38
  - sf_27C_1.8V: dynamic_gmin x37, true_gmin x5
  - sf_27C_1.98V: dynamic_gmin x38
  - sf_125C_1.62V: dynamic_gmin x38
  - sf_125C_1.8V: dynamic_gmin x38
  - sf_125C_1.98V: dynamic_gmin x38
  - fs_m40C_1.62V: dynamic_gmin x38, true_gmin x2
  - fs_m40C_1.8V: dynamic_gmin x38
  - fs_m40C_1.98V: dynamic_gmin x38
  - fs_27C_1.62V: dynamic_gmin x38
  - fs_27C_1.8V: dynamic_gmin x38
  - fs_27C_1.98V: dynamic_gmin x38
  - fs_125C_1.62V: dynamic_gmin x38
  - fs_125C_1.8V: dynamic_gmin x38
  - fs_125C_1.98V: dynamic_gmin x38
  - tt_m40C_1.62V: dynamic_gmin x38, true_gmin x6, source_stepping x6
  - tt_m40C_1.8V: dynamic_gmin x38
  - tt_m40C_1.98V: dynamic_gmin x38, true_gmin x10
  - tt_27C_1.62V: dynamic_gmin x38, true_gmin x5, source_stepping x5
  - tt_27C_1.8V: dynamic_gmin x38
  - tt_27C_1.98V: dynamic_gmin x38
  - tt_125C_1.62V: dynamic_gmin x38
  - tt_125C_1.8V: dynamic_gmin x38
  - tt_125C_1.98V: dynamic_gmin x38
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_00_04: dynamic_gmin x80, true_gmin x1
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_05_09: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_10_14: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_15_19: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_20_24: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_25_29: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_30_34: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_35_39: dynamic_gmin x80
- extracted (R+C): 45 conditions, 122.4 s CPU per condition on average (greatest 141.1 s); Monte Carlo 40 samples in 852.6 s CPU; operating points that needed a fallback: 0.
- extracted over schematic, CPU per condition: 10.60 (the project's budget: at most 4; information, not a gate: gates count runs and steps, never seconds)

## Schematic

![ota_cmfb_gatepair: the xschem drawing](ota_cmfb_gatepair-schematic.png)

Drawn in xschem (`xschem/ota_cmfb_gatepair.sch`), sized from `design/sizing.yaml` by instance name. Device pins joined by wires: 68; joined only through net labels: 46, on the nets CMR, IBIAS, OUTN, VBN2, VBP1, VBP2, VDD, VSS (the ports, the bias rails and the inter-block nets the sizing table allows; every other connection is a wire).

## Output common mode

![ota_cmfb_gatepair: output common mode, against Vod at every condition of the set](ota_cmfb_gatepair-vocm.png)

![ota_cmfb_gatepair: output common mode, Monte Carlo histogram of its error](ota_cmfb_gatepair-mc.png)


## Design analysis: loop, headroom and linear range

The loop. Two nfet_01v8 pairs (M12/M13 and M14/M15) compare each output with VCM at their
gates; their drains meet pmos diodes (M18 on the sense side CMS, M19 on the reference side
CMR), and CMR drives the top sources M4/M5 as a mirror of M19. The loop has one
high-impedance node (the outputs, 1 pF each) and a non-dominant pole at CMR (M19's gm over
the gate capacitance of M4, M5 and M19). Its unity gain is set by the pairs' gm/ID and the
top current, not by the CMFB's current, while the CMR pole moves up with that current and
down with the square of M4/M19's L: the CMFB runs at 40 uA per pair and M4, M5, M18, M19
at L = 0.25 um so that the common-mode loop keeps 45 deg of phase margin after extraction
(the project's own check; at 20 uA and L = 0.5 um it had 36.5 to 44.4 deg extracted).

Headroom and linear range. The pairs' tails (M16/M17) sit at VCM - VGS of the pair
devices; at |Vod| = 0.8 V one output is at 0.5 V, below the pair devices' threshold plus
their tail's VDS, so that side's device turns off and both pairs steer fully: the output
common mode then settles where the steered currents balance, far from 0.9 V. That is the
structural reason the output common-mode row is not met by this variant; the analysis and
three recorded attempts are in reports/attempts-ota_cmfb_gatepair-output_cm.md. The core's
output swing is as for the other variants (the cascodes' headroom at 0.5 V and 1.3 V).

## Input pair

The input pair is nfet_01v8, at an input common mode of 1.0 V set by the bench. The project's gm/ID sweep (`make sweep`: 27 C, L = 1 um, |VDS| = 0.9 V, build/gmid/) gives pfet_01v8 a |Vth| of 0.98 to 1.07 V over the five corner sections against 0.56 to 0.62 V for nfet_01v8. A pmos pair needs VICM <= VDD - |VGS| - VDS(tail): with |VGS| near 1.1 V, about 0.15 V for its tail source and VDD = 1.62 V, its input common mode would have to stay below about 0.35 V, and lower at -40 C where thresholds rise (by about 0.9 mV/K, an estimate not swept here). The nmos pair at 1.0 V leaves its tail sink 1.0 V - VGS, a few hundred mV, and the folded pmos cascodes carry the outputs to the 0.9 V common mode.

## Rows

These rows were measured on the bare OTA with 1 pF on each output (and the bench's ideal sources and servo), not in the form the specification binds them to: each variant as an SC integrator (Requirements item 2). The integrator is not built yet; the list of unmet figures holds the rows in integrator form as not built.

| row | kind | limit | sch | pex | status |
|---|---|---|---|---|---|
| differential DC gain (Vod = 0) | binding | >= 55 dB | met: worst 61.98 at ff_125C_1.62V, margin +6.977 | met: worst 61.8 at ff_125C_1.62V, margin +6.8 | met |
| phase margin (1 pF load) | binding | >= 60 deg | met: worst 78.39 at sf_m40C_1.8V, margin +18.39 | met: worst 73.27 at sf_m40C_1.98V, margin +13.27 | met |
| output common mode (\|Vod\| = 0.8 V, over corners and a 40-run fixed-seed Monte Carlo) | binding | 0.9 +- 0.04 V | unmet: worst 0.5776 at fs_m40C_1.62V, margin -0.2824 | unmet: worst 0.5668 at fs_m40C_1.62V, margin -0.2932 | unmet |
| OTA plus CMFB current (all bias and CMFB branches, from VDD) | binding | <= 400 uA | met: worst 309.4 at ss_125C_1.98V, margin +90.63 | met: worst 308.9 at ss_125C_1.98V, margin +91.08 | met |
| CMRR | stretch | >= 70 dB | unmet: worst unreached at tt_mm_27C_1.8V_mc31, margin n/a | unmet: worst 64.31 at tt_mm_27C_1.8V_mc32, margin -5.692 | unmet |
| PSRR (1 kHz) | stretch | >= 60 dB | met: worst 90.13 at tt_mm_27C_1.8V_mc37, margin +30.13 | met: worst 86.82 at tt_mm_27C_1.8V_mc08, margin +26.82 | met |
| area (layout bounding box) | stretch | <= 0.02 mm2 | layout met: 0.0054 mm2 (GDS 0.005419 mm2), margin +0.0146 | (one layout) | met |

### differential DC gain (dB), limit >= 55 dB

Judged figure per condition: the worst of gain_db.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 65.6 pass | 65.1 pass |
| ss_m40C_1.8V | 66.97 pass | 66.5 pass |
| ss_m40C_1.98V | 67.82 pass | 67.37 pass |
| ss_27C_1.62V | 64.76 pass | 64.43 pass |
| ss_27C_1.8V | 66.33 pass | 65.99 pass |
| ss_27C_1.98V | 67.35 pass | 67.01 pass |
| ss_125C_1.62V | 62.21 pass | 61.99 pass |
| ss_125C_1.8V | 64.49 pass | 64.23 pass |
| ss_125C_1.98V | 65.82 pass | 65.55 pass |
| ff_m40C_1.62V | 65.15 pass | 64.82 pass |
| ff_m40C_1.8V | 66.46 pass | 66.15 pass |
| ff_m40C_1.98V | 67.37 pass | 67.07 pass |
| ff_27C_1.62V | 64.4 pass | 64.17 pass |
| ff_27C_1.8V | 65.95 pass | 65.73 pass |
| ff_27C_1.98V | 67 pass | 66.78 pass |
| ff_125C_1.62V | 61.98 pass | 61.8 pass |
| ff_125C_1.8V | 64.24 pass | 64.05 pass |
| ff_125C_1.98V | 65.61 pass | 65.42 pass |
| sf_m40C_1.62V | 65.28 pass | 65.01 pass |
| sf_m40C_1.8V | 66.7 pass | 66.46 pass |
| sf_m40C_1.98V | 67.62 pass | 67.39 pass |
| sf_27C_1.62V | 64.51 pass | 64.35 pass |
| sf_27C_1.8V | 66.1 pass | 65.94 pass |
| sf_27C_1.98V | 67.14 pass | 66.98 pass |
| sf_125C_1.62V | 62 pass | 61.92 pass |
| sf_125C_1.8V | 64.28 pass | 64.16 pass |
| sf_125C_1.98V | 65.64 pass | 65.5 pass |
| fs_m40C_1.62V | 65.49 pass | 64.93 pass |
| fs_m40C_1.8V | 66.78 pass | 66.24 pass |
| fs_m40C_1.98V | 67.68 pass | 67.15 pass |
| fs_27C_1.62V | 64.68 pass | 64.27 pass |
| fs_27C_1.8V | 66.23 pass | 65.82 pass |
| fs_27C_1.98V | 67.26 pass | 66.86 pass |
| fs_125C_1.62V | 62.2 pass | 61.88 pass |
| fs_125C_1.8V | 64.47 pass | 64.14 pass |
| fs_125C_1.98V | 65.82 pass | 65.48 pass |
| tt_m40C_1.62V | 65.39 pass | 64.98 pass |
| tt_m40C_1.8V | 66.73 pass | 66.34 pass |
| tt_m40C_1.98V | 67.64 pass | 67.26 pass |
| tt_27C_1.62V | 64.58 pass | 64.3 pass |
| tt_27C_1.8V | 66.16 pass | 65.87 pass |
| tt_27C_1.98V | 67.2 pass | 66.91 pass |
| tt_125C_1.62V | 62.08 pass | 61.88 pass |
| tt_125C_1.8V | 64.37 pass | 64.14 pass |
| tt_125C_1.98V | 65.72 pass | 65.49 pass |

- schematic: met; worst condition ff_125C_1.62V (gain_db) = 61.98 dB, margin +6.977 dB, run `study/sch/ff_125C_1.62V/20261218T022103Z`
- extracted (R+C): met; worst condition ff_125C_1.62V (gain_db) = 61.8 dB, margin +6.8 dB, run `study/pex/ff_125C_1.62V/20261218T022103Z`

### phase margin (deg), limit >= 60 deg

Judged figure per condition: the worst of pm_deg.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 78.41 pass | 73.48 pass |
| ss_m40C_1.8V | 78.41 pass | 73.44 pass |
| ss_m40C_1.98V | 78.42 pass | 73.43 pass |
| ss_27C_1.62V | 78.7 pass | 73.59 pass |
| ss_27C_1.8V | 78.71 pass | 73.56 pass |
| ss_27C_1.98V | 78.73 pass | 73.56 pass |
| ss_125C_1.62V | 79.28 pass | 74.08 pass |
| ss_125C_1.8V | 79.28 pass | 74.05 pass |
| ss_125C_1.98V | 79.29 pass | 74.05 pass |
| ff_m40C_1.62V | 78.69 pass | 73.58 pass |
| ff_m40C_1.8V | 78.7 pass | 73.57 pass |
| ff_m40C_1.98V | 78.72 pass | 73.58 pass |
| ff_27C_1.62V | 79 pass | 73.72 pass |
| ff_27C_1.8V | 79.02 pass | 73.71 pass |
| ff_27C_1.98V | 79.03 pass | 73.71 pass |
| ff_125C_1.62V | 79.6 pass | 74.24 pass |
| ff_125C_1.8V | 79.6 pass | 74.23 pass |
| ff_125C_1.98V | 79.61 pass | 74.22 pass |
| sf_m40C_1.62V | 78.4 pass | 73.33 pass |
| sf_m40C_1.8V | 78.39 pass | 73.27 pass |
| sf_m40C_1.98V | 78.4 pass | 73.27 pass |
| sf_27C_1.62V | 78.7 pass | 73.44 pass |
| sf_27C_1.8V | 78.7 pass | 73.41 pass |
| sf_27C_1.98V | 78.71 pass | 73.41 pass |
| sf_125C_1.62V | 79.28 pass | 73.95 pass |
| sf_125C_1.8V | 79.27 pass | 73.92 pass |
| sf_125C_1.98V | 79.28 pass | 73.91 pass |
| fs_m40C_1.62V | 78.69 pass | 73.73 pass |
| fs_m40C_1.8V | 78.71 pass | 73.72 pass |
| fs_m40C_1.98V | 78.73 pass | 73.72 pass |
| fs_27C_1.62V | 78.99 pass | 73.84 pass |
| fs_27C_1.8V | 79.01 pass | 73.84 pass |
| fs_27C_1.98V | 79.03 pass | 73.84 pass |
| fs_125C_1.62V | 79.58 pass | 74.35 pass |
| fs_125C_1.8V | 79.59 pass | 74.34 pass |
| fs_125C_1.98V | 79.6 pass | 74.34 pass |
| tt_m40C_1.62V | 78.52 pass | 73.49 pass |
| tt_m40C_1.8V | 78.53 pass | 73.47 pass |
| tt_m40C_1.98V | 78.54 pass | 73.47 pass |
| tt_27C_1.62V | 78.83 pass | 73.62 pass |
| tt_27C_1.8V | 78.84 pass | 73.6 pass |
| tt_27C_1.98V | 78.86 pass | 73.6 pass |
| tt_125C_1.62V | 79.42 pass | 74.14 pass |
| tt_125C_1.8V | 79.42 pass | 74.11 pass |
| tt_125C_1.98V | 79.43 pass | 74.11 pass |

- schematic: met; worst condition sf_m40C_1.8V (pm_deg) = 78.39 deg, margin +18.39 deg, run `study/sch/sf_m40C_1.8V/20261218T022103Z`
- extracted (R+C): met; worst condition sf_m40C_1.98V (pm_deg) = 73.27 deg, margin +13.27 deg, run `study/pex/sf_m40C_1.98V/20261218T022103Z`

### output common mode (V), limit 0.9 +- 0.04 V

Judged figure per condition: the worst of vocm_pos_V, vocm_neg_V.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 0.5987 fail | 0.5783 fail |
| ss_m40C_1.8V | 0.6025 fail | 0.5822 fail |
| ss_m40C_1.98V | 0.6053 fail | 0.5849 fail |
| ss_27C_1.62V | 0.668 fail | 0.6422 fail |
| ss_27C_1.8V | 0.6722 fail | 0.6457 fail |
| ss_27C_1.98V | 0.6757 fail | 0.6486 fail |
| ss_125C_1.62V | 0.7931 fail | 0.7402 fail |
| ss_125C_1.8V | 0.8077 fail | 0.7458 fail |
| ss_125C_1.98V | 0.8201 fail | 0.7506 fail |
| ff_m40C_1.62V | 0.5992 fail | 0.5876 fail |
| ff_m40C_1.8V | 0.6018 fail | 0.5902 fail |
| ff_m40C_1.98V | 0.6036 fail | 0.5921 fail |
| ff_27C_1.62V | 0.6837 fail | 0.6645 fail |
| ff_27C_1.8V | 0.6874 fail | 0.6676 fail |
| ff_27C_1.98V | 0.6907 fail | 0.6703 fail |
| ff_125C_1.62V | 0.9722 fail | 0.8782 pass |
| ff_125C_1.8V | 1.049 fail | 0.9723 fail |
| ff_125C_1.98V | 1.069 fail | 1.003 fail |
| sf_m40C_1.62V | 0.6404 fail | 0.6129 fail |
| sf_m40C_1.8V | 0.6438 fail | 0.6163 fail |
| sf_m40C_1.98V | 0.6463 fail | 0.6183 fail |
| sf_27C_1.62V | 0.7559 fail | 0.6949 fail |
| sf_27C_1.8V | 0.7692 fail | 0.6991 fail |
| sf_27C_1.98V | 0.7836 fail | 0.7028 fail |
| sf_125C_1.62V | 1.021 fail | 0.933 pass |
| sf_125C_1.8V | 1.085 fail | 1.021 fail |
| sf_125C_1.98V | 1.102 fail | 1.043 fail |
| fs_m40C_1.62V | 0.5776 fail | 0.5668 fail |
| fs_m40C_1.8V | 0.5806 fail | 0.5699 fail |
| fs_m40C_1.98V | 0.583 fail | 0.5723 fail |
| fs_27C_1.62V | 0.646 fail | 0.6328 fail |
| fs_27C_1.8V | 0.6493 fail | 0.6358 fail |
| fs_27C_1.98V | 0.652 fail | 0.6383 fail |
| fs_125C_1.62V | 0.7645 fail | 0.7359 fail |
| fs_125C_1.8V | 0.7727 fail | 0.741 fail |
| fs_125C_1.98V | 0.7797 fail | 0.7454 fail |
| tt_m40C_1.62V | 0.6117 fail | 0.5944 fail |
| tt_m40C_1.8V | 0.6149 fail | 0.5977 fail |
| tt_m40C_1.98V | 0.6173 fail | 0.5999 fail |
| tt_27C_1.62V | 0.692 fail | 0.6656 fail |
| tt_27C_1.8V | 0.6968 fail | 0.6693 fail |
| tt_27C_1.98V | 0.701 fail | 0.6723 fail |
| tt_125C_1.62V | 0.9241 pass | 0.8086 fail |
| tt_125C_1.8V | 1.019 fail | 0.8293 fail |
| tt_125C_1.98V | 1.045 fail | 0.8465 fail |
| tt_mm_27C_1.8V_mc00 | 0.6807 fail | 0.6112 fail |
| tt_mm_27C_1.8V_mc01 | 0.6814 fail | 0.6745 fail |
| tt_mm_27C_1.8V_mc02 | 0.6786 fail | 0.6797 fail |
| tt_mm_27C_1.8V_mc03 | 0.7011 fail | 0.636 fail |
| tt_mm_27C_1.8V_mc04 | 0.763 fail | 0.6637 fail |
| tt_mm_27C_1.8V_mc05 | 0.667 fail | 0.7165 fail |
| tt_mm_27C_1.8V_mc06 | 0.671 fail | 0.6718 fail |
| tt_mm_27C_1.8V_mc07 | 0.6913 fail | 0.6593 fail |
| tt_mm_27C_1.8V_mc08 | 0.7532 fail | 0.6782 fail |
| tt_mm_27C_1.8V_mc09 | 0.6948 fail | 0.6526 fail |
| tt_mm_27C_1.8V_mc10 | 0.739 fail | 0.6564 fail |
| tt_mm_27C_1.8V_mc11 | 0.7007 fail | 0.6753 fail |
| tt_mm_27C_1.8V_mc12 | 0.6618 fail | 0.6411 fail |
| tt_mm_27C_1.8V_mc13 | 0.7025 fail | 0.6617 fail |
| tt_mm_27C_1.8V_mc14 | 1.031 fail | 0.6585 fail |
| tt_mm_27C_1.8V_mc15 | 0.7065 fail | 0.6885 fail |
| tt_mm_27C_1.8V_mc16 | 0.7539 fail | 0.6914 fail |
| tt_mm_27C_1.8V_mc17 | 0.7153 fail | 0.6412 fail |
| tt_mm_27C_1.8V_mc18 | 0.7087 fail | 0.6677 fail |
| tt_mm_27C_1.8V_mc19 | 0.7096 fail | 0.7196 fail |
| tt_mm_27C_1.8V_mc20 | 0.6871 fail | 0.6675 fail |
| tt_mm_27C_1.8V_mc21 | 0.6599 fail | 0.6632 fail |
| tt_mm_27C_1.8V_mc22 | 0.7363 fail | 0.6555 fail |
| tt_mm_27C_1.8V_mc23 | 0.6913 fail | 0.661 fail |
| tt_mm_27C_1.8V_mc24 | 0.7202 fail | 0.6794 fail |
| tt_mm_27C_1.8V_mc25 | 0.7127 fail | 0.7598 fail |
| tt_mm_27C_1.8V_mc26 | 0.6873 fail | 0.6479 fail |
| tt_mm_27C_1.8V_mc27 | 0.7084 fail | 0.6484 fail |
| tt_mm_27C_1.8V_mc28 | 0.7069 fail | 0.6916 fail |
| tt_mm_27C_1.8V_mc29 | 0.7698 fail | 0.6941 fail |
| tt_mm_27C_1.8V_mc30 | 0.6646 fail | 0.7147 fail |
| tt_mm_27C_1.8V_mc31 | 0.713 fail | 0.6568 fail |
| tt_mm_27C_1.8V_mc32 | 0.7098 fail | 0.6636 fail |
| tt_mm_27C_1.8V_mc33 | 0.7067 fail | 0.6903 fail |
| tt_mm_27C_1.8V_mc34 | 1.031 fail | 0.6392 fail |
| tt_mm_27C_1.8V_mc35 | 0.7134 fail | 0.6613 fail |
| tt_mm_27C_1.8V_mc36 | 0.6905 fail | 0.6523 fail |
| tt_mm_27C_1.8V_mc37 | 0.6802 fail | 0.668 fail |
| tt_mm_27C_1.8V_mc38 | 0.7046 fail | 0.6875 fail |
| tt_mm_27C_1.8V_mc39 | 0.7007 fail | 0.7091 fail |

- schematic: unmet; worst condition fs_m40C_1.62V (vocm_pos_V) = 0.5776 V, margin -0.2824 V, run `study/sch/fs_m40C_1.62V/20261218T022103Z`
- extracted (R+C): unmet; worst condition fs_m40C_1.62V (vocm_pos_V) = 0.5668 V, margin -0.2932 V, run `study/pex/fs_m40C_1.62V/20261218T022103Z`

### OTA plus CMFB current (uA), limit <= 400 uA

Judged figure per condition: the worst of idd0_uA, idd_pos_uA, idd_neg_uA.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 295.2 pass | 293.4 pass |
| ss_m40C_1.8V | 296.9 pass | 295.3 pass |
| ss_m40C_1.98V | 298.1 pass | 296.6 pass |
| ss_27C_1.62V | 298.7 pass | 297.9 pass |
| ss_27C_1.8V | 300 pass | 299.3 pass |
| ss_27C_1.98V | 301 pass | 300.3 pass |
| ss_125C_1.62V | 307.6 pass | 307 pass |
| ss_125C_1.8V | 308.6 pass | 308.1 pass |
| ss_125C_1.98V | 309.4 pass | 308.9 pass |
| ff_m40C_1.62V | 291.3 pass | 288.3 pass |
| ff_m40C_1.8V | 292.6 pass | 289.7 pass |
| ff_m40C_1.98V | 293.7 pass | 290.7 pass |
| ff_27C_1.62V | 294.1 pass | 291.6 pass |
| ff_27C_1.8V | 295.2 pass | 292.8 pass |
| ff_27C_1.98V | 296 pass | 293.6 pass |
| ff_125C_1.62V | 303.2 pass | 301.1 pass |
| ff_125C_1.8V | 304 pass | 301.9 pass |
| ff_125C_1.98V | 304.7 pass | 302.7 pass |
| sf_m40C_1.62V | 293.4 pass | 289.1 pass |
| sf_m40C_1.8V | 295 pass | 290.8 pass |
| sf_m40C_1.98V | 296 pass | 291.9 pass |
| sf_27C_1.62V | 296.5 pass | 292.9 pass |
| sf_27C_1.8V | 297.7 pass | 294.2 pass |
| sf_27C_1.98V | 298.6 pass | 295 pass |
| sf_125C_1.62V | 305.9 pass | 302.8 pass |
| sf_125C_1.8V | 306.9 pass | 303.8 pass |
| sf_125C_1.98V | 307.6 pass | 304.5 pass |
| fs_m40C_1.62V | 291.3 pass | 290.6 pass |
| fs_m40C_1.8V | 292.9 pass | 292.3 pass |
| fs_m40C_1.98V | 294.1 pass | 293.6 pass |
| fs_27C_1.62V | 295.4 pass | 295.6 pass |
| fs_27C_1.8V | 296.6 pass | 296.8 pass |
| fs_27C_1.98V | 297.5 pass | 297.9 pass |
| fs_125C_1.62V | 304.3 pass | 304.7 pass |
| fs_125C_1.8V | 305.2 pass | 305.7 pass |
| fs_125C_1.98V | 306 pass | 306.5 pass |
| tt_m40C_1.62V | 294 pass | 291.9 pass |
| tt_m40C_1.8V | 295.4 pass | 293.5 pass |
| tt_m40C_1.98V | 296.5 pass | 294.6 pass |
| tt_27C_1.62V | 296.9 pass | 295.4 pass |
| tt_27C_1.8V | 298 pass | 296.6 pass |
| tt_27C_1.98V | 298.9 pass | 297.5 pass |
| tt_125C_1.62V | 305.7 pass | 304.5 pass |
| tt_125C_1.8V | 306.6 pass | 305.5 pass |
| tt_125C_1.98V | 307.4 pass | 306.2 pass |

- schematic: met; worst condition ss_125C_1.98V (idd0_uA) = 309.4 uA, margin +90.63 uA, run `study/sch/ss_125C_1.98V/20261218T022103Z`
- extracted (R+C): met; worst condition ss_125C_1.98V (idd0_uA) = 308.9 uA, margin +91.08 uA, run `study/pex/ss_125C_1.98V/20261218T022103Z`

### CMRR (dB), limit >= 70 dB (stretch: gates nothing)

CMRR is the differential gain over the gain from the input common mode to the differential output, at 1 Hz (AC at Vod = 0, a DC servo holding the operating point); PSRR is the differential gain over the gain from VDD to the differential output at the specification's 1 kHz. Both are finite only through asymmetry, so these rows are judged on the Monte Carlo samples (mismatch); the PVT conditions are printed as information: in the schematic the circuit is symmetric there and the CM- or VDD-to-differential gain lies below the bench's resolution (input-referred 1e-7, i.e. above 140 dB), which is written as 'null' with that note, never as a number; in the extracted view the layout's parasitic asymmetry alone sets them. Each figure is held against an independent one in dB (3 dB) and in sign: the DC servo holding Vod = 0 while the input common mode, or VDD, steps by +-20 mV (input-referred: CMRR = dVicm / dVid, PSRR = dVDD / dVid); PSRR at 1 kHz is also held against the same AC curve at 1 Hz, which checks that the dominant pole lies far enough above 1 kHz for the DC and 1 kHz figures to agree. The VDD to output common-mode gain at 1 kHz is printed as information (checked against the same VDD step's change of the output common mode). VCM and IBIAS come from ideal bench sources that do not move with VDD, so PSRR here is the OTA's own, without its references'. Stretch rows are measured and printed; they gate nothing.

Judged per Monte Carlo sample (samples: sch 40, pex 40; the worst of a short Monte Carlo is no yield figure); the PVT conditions below the samples are information.

| condition | schematic | extracted |
|---|---|---|
| tt_mm_27C_1.8V_mc00 | 80.03 pass | 68.41 fail |
| tt_mm_27C_1.8V_mc01 | 81.02 pass | 88.26 pass |
| tt_mm_27C_1.8V_mc02 | 70.11 pass | 87.67 pass |
| tt_mm_27C_1.8V_mc03 | 81.2 pass | 72.86 pass |
| tt_mm_27C_1.8V_mc04 | 77.66 pass | 82.27 pass |
| tt_mm_27C_1.8V_mc05 | 79.39 pass | 70.2 pass |
| tt_mm_27C_1.8V_mc06 | 73.38 pass | 70.39 pass |
| tt_mm_27C_1.8V_mc07 | 70.64 pass | 80.19 pass |
| tt_mm_27C_1.8V_mc08 | 74.48 pass | 80.37 pass |
| tt_mm_27C_1.8V_mc09 | 82.72 pass | 84.31 pass |
| tt_mm_27C_1.8V_mc10 | 71.7 pass | 64.79 fail |
| tt_mm_27C_1.8V_mc11 | 68.69 fail | 88.34 pass |
| tt_mm_27C_1.8V_mc12 | 79.09 pass | 92.18 pass |
| tt_mm_27C_1.8V_mc13 | 75.52 pass | 76.28 pass |
| tt_mm_27C_1.8V_mc14 | 79.03 pass | 70.08 pass |
| tt_mm_27C_1.8V_mc15 | 66.57 fail | 73.89 pass |
| tt_mm_27C_1.8V_mc16 | 85.72 pass | 87.7 pass |
| tt_mm_27C_1.8V_mc17 | 72.3 pass | 71.7 pass |
| tt_mm_27C_1.8V_mc18 | 73.81 pass | 80.81 pass |
| tt_mm_27C_1.8V_mc19 | 77.25 pass | 71.31 pass |
| tt_mm_27C_1.8V_mc20 | 78.6 pass | 67 fail |
| tt_mm_27C_1.8V_mc21 | 76.56 pass | 76.46 pass |
| tt_mm_27C_1.8V_mc22 | 72.87 pass | 68.63 fail |
| tt_mm_27C_1.8V_mc23 | 77.02 pass | 66.34 fail |
| tt_mm_27C_1.8V_mc24 | 70.23 pass | 80.23 pass |
| tt_mm_27C_1.8V_mc25 | 92.31 pass | 77.71 pass |
| tt_mm_27C_1.8V_mc26 | 77.2 pass | 86.2 pass |
| tt_mm_27C_1.8V_mc27 | 73.6 pass | 65.42 fail |
| tt_mm_27C_1.8V_mc28 | 64.18 fail | 91.24 pass |
| tt_mm_27C_1.8V_mc29 | 76.12 pass | 69.76 fail |
| tt_mm_27C_1.8V_mc30 | 78.29 pass | 69.02 fail |
| tt_mm_27C_1.8V_mc31 | unreached fail (cmrr_db: no figure: the input common-mode-to-differential gain is below the bench's resolution (1e-07 input-referred, i.e. a rejection above 140 dB); without mismatch the circuit is symmetric (schematic) or nearly so (extracted) here, and the figure is not resolved) | 69.04 fail |
| tt_mm_27C_1.8V_mc32 | 84.55 pass | 64.31 fail |
| tt_mm_27C_1.8V_mc33 | 79.83 pass | 71.55 pass |
| tt_mm_27C_1.8V_mc34 | 75.55 pass | 69.09 fail |
| tt_mm_27C_1.8V_mc35 | 69.32 fail | 75.67 pass |
| tt_mm_27C_1.8V_mc36 | 70.32 pass | 69.19 fail |
| tt_mm_27C_1.8V_mc37 | 63.97 fail | 67.16 fail |
| tt_mm_27C_1.8V_mc38 | 75.91 pass | 72.77 pass |
| tt_mm_27C_1.8V_mc39 | 76.45 pass | 66.61 fail |
| ss_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129 |
| ss_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 128.2 |
| ss_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 128 |
| ss_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 135.7 |
| ss_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 137.9 |
| ss_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 139.5 |
| ss_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ss_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 137.1 |
| ss_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 135.3 |
| ff_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129.1 |
| ff_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129.9 |
| ff_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 130.3 |
| ff_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 124.4 |
| ff_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 125 |
| ff_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 125.3 |
| ff_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 130.9 |
| ff_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 132.6 |
| ff_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134 |
| sf_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 126.7 |
| sf_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127.5 |
| sf_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127.9 |
| sf_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 123.1 |
| sf_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 123.7 |
| sf_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 124 |
| sf_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127.9 |
| sf_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129.2 |
| sf_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 130.2 |
| fs_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 122 |
| fs_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 121.9 |
| fs_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 121.9 |
| fs_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 137.7 |
| fs_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 136 |
| fs_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 135.3 |
| fs_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129.2 |
| fs_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 128.1 |
| fs_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127.6 |
| tt_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127 |
| tt_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127.7 |
| tt_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 128.2 |
| tt_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 136.3 |
| tt_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 139.9 |
| tt_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |

- schematic: unmet; worst condition tt_mm_27C_1.8V_mc31 (cmrr_db) = unreached dB, margin n/a, run `study/sch/tt_mm_27C_1.8V_mc/20261218T022103Z`
- extracted (R+C): unmet; worst condition tt_mm_27C_1.8V_mc32 (cmrr_db) = 64.31 dB, margin -5.692 dB, run `study/pex/tt_mm_27C_1.8V_mc/20261218T022103Z`

### PSRR (dB), limit >= 60 dB (stretch: gates nothing)

CMRR is the differential gain over the gain from the input common mode to the differential output, at 1 Hz (AC at Vod = 0, a DC servo holding the operating point); PSRR is the differential gain over the gain from VDD to the differential output at the specification's 1 kHz. Both are finite only through asymmetry, so these rows are judged on the Monte Carlo samples (mismatch); the PVT conditions are printed as information: in the schematic the circuit is symmetric there and the CM- or VDD-to-differential gain lies below the bench's resolution (input-referred 1e-7, i.e. above 140 dB), which is written as 'null' with that note, never as a number; in the extracted view the layout's parasitic asymmetry alone sets them. Each figure is held against an independent one in dB (3 dB) and in sign: the DC servo holding Vod = 0 while the input common mode, or VDD, steps by +-20 mV (input-referred: CMRR = dVicm / dVid, PSRR = dVDD / dVid); PSRR at 1 kHz is also held against the same AC curve at 1 Hz, which checks that the dominant pole lies far enough above 1 kHz for the DC and 1 kHz figures to agree. The VDD to output common-mode gain at 1 kHz is printed as information (checked against the same VDD step's change of the output common mode). VCM and IBIAS come from ideal bench sources that do not move with VDD, so PSRR here is the OTA's own, without its references'. Stretch rows are measured and printed; they gate nothing.

Judged per Monte Carlo sample (samples: sch 40, pex 40; the worst of a short Monte Carlo is no yield figure); the PVT conditions below the samples are information.

| condition | schematic | extracted |
|---|---|---|
| tt_mm_27C_1.8V_mc00 | 91.78 pass | 108.6 pass |
| tt_mm_27C_1.8V_mc01 | 93.24 pass | 107.2 pass |
| tt_mm_27C_1.8V_mc02 | 122.4 pass | 131.6 pass |
| tt_mm_27C_1.8V_mc03 | 104.8 pass | 123.9 pass |
| tt_mm_27C_1.8V_mc04 | 112.1 pass | 99.79 pass |
| tt_mm_27C_1.8V_mc05 | 93.12 pass | 94.81 pass |
| tt_mm_27C_1.8V_mc06 | 100.9 pass | 90.39 pass |
| tt_mm_27C_1.8V_mc07 | 111.2 pass | 105 pass |
| tt_mm_27C_1.8V_mc08 | 101 pass | 86.82 pass |
| tt_mm_27C_1.8V_mc09 | 90.55 pass | 92.34 pass |
| tt_mm_27C_1.8V_mc10 | 96.33 pass | 93.7 pass |
| tt_mm_27C_1.8V_mc11 | 125.7 pass | 94.82 pass |
| tt_mm_27C_1.8V_mc12 | 94.03 pass | 89.25 pass |
| tt_mm_27C_1.8V_mc13 | 99.63 pass | 92.14 pass |
| tt_mm_27C_1.8V_mc14 | 91.51 pass | 99.72 pass |
| tt_mm_27C_1.8V_mc15 | 94.44 pass | 97.79 pass |
| tt_mm_27C_1.8V_mc16 | 109.7 pass | 90.46 pass |
| tt_mm_27C_1.8V_mc17 | 112.3 pass | 114.7 pass |
| tt_mm_27C_1.8V_mc18 | 104.5 pass | 100.1 pass |
| tt_mm_27C_1.8V_mc19 | 92.24 pass | 97.52 pass |
| tt_mm_27C_1.8V_mc20 | 113.8 pass | 98.49 pass |
| tt_mm_27C_1.8V_mc21 | 94.81 pass | 120.7 pass |
| tt_mm_27C_1.8V_mc22 | 91.32 pass | 111.5 pass |
| tt_mm_27C_1.8V_mc23 | 116.2 pass | 100.9 pass |
| tt_mm_27C_1.8V_mc24 | 106.9 pass | 92.68 pass |
| tt_mm_27C_1.8V_mc25 | 99.27 pass | 95.07 pass |
| tt_mm_27C_1.8V_mc26 | 114.2 pass | 93.44 pass |
| tt_mm_27C_1.8V_mc27 | 106.4 pass | 98.04 pass |
| tt_mm_27C_1.8V_mc28 | 93.39 pass | 98.73 pass |
| tt_mm_27C_1.8V_mc29 | 111.3 pass | 95.77 pass |
| tt_mm_27C_1.8V_mc30 | 102.4 pass | 101.4 pass |
| tt_mm_27C_1.8V_mc31 | 97.63 pass | 123.2 pass |
| tt_mm_27C_1.8V_mc32 | 105 pass | 113.2 pass |
| tt_mm_27C_1.8V_mc33 | 115.7 pass | 104.7 pass |
| tt_mm_27C_1.8V_mc34 | 100.9 pass | 108.1 pass |
| tt_mm_27C_1.8V_mc35 | 112 pass | 105.5 pass |
| tt_mm_27C_1.8V_mc36 | 102.1 pass | 99.45 pass |
| tt_mm_27C_1.8V_mc37 | 90.13 pass | 98.76 pass |
| tt_mm_27C_1.8V_mc38 | 96.03 pass | 96.2 pass |
| tt_mm_27C_1.8V_mc39 | 124.7 pass | 91.28 pass |
| ss_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 132.3 |
| ss_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 133.7 |
| ss_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 135.5 |
| ss_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 137.2 |
| ss_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 139.8 |
| ss_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ss_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ss_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ss_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ff_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 132.3 |
| ff_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134.2 |
| ff_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 135.5 |
| ff_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 137.3 |
| ff_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 139.5 |
| ff_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ff_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ff_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ff_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134.9 |
| sf_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134.4 |
| sf_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 135.9 |
| sf_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 137.8 |
| sf_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| fs_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 131.4 |
| fs_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 133.4 |
| fs_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134.9 |
| fs_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 136.9 |
| fs_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 139.1 |
| fs_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| fs_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| fs_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| fs_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 132.4 |
| tt_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134.1 |
| tt_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 135.5 |
| tt_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 137.4 |
| tt_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 139.7 |
| tt_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |

- schematic: met; worst condition tt_mm_27C_1.8V_mc37 (psrr_db) = 90.13 dB, margin +30.13 dB, run `study/sch/tt_mm_27C_1.8V_mc/20261218T022103Z`
- extracted (R+C): met; worst condition tt_mm_27C_1.8V_mc08 (psrr_db) = 86.82 dB, margin +26.82 dB, run `study/pex/tt_mm_27C_1.8V_mc/20261218T022103Z`

### area (mm2), limit <= 0.02 mm2 (stretch: gates nothing)

The area is the bounding box of the layout drawn by Magic, as the layout step records it, held against the bounding box of the GDS's top cell read with KLayout; the two must agree within 1 %, or the row is not run. A missing or garbled layout record (or one without the GDS's box and top cell) makes the row not run, with the reason.

- layout record `build/ota_cmfb_gatepair/ota_cmfb_gatepair.layout.json`, GDS `build/ota_cmfb_gatepair/ota_cmfb_gatepair.gds`
- Magic bounding box [0.0, 0.0, 54.89, 98.37] um: 0.0054 mm2; KLayout top cell ota_cmfb_gatepair bounding box [0.0, -0.125, 55.015, 98.37] um: 0.005419 mm2; 0.354 % apart (tolerance 1 %)
- met: 0.0054 mm2 (GDS 0.005419 mm2), margin +0.0146

## Project checks (not rows of the specification; they gate CI)

- output common mode at Vod = 0 (project check of the CMFB loop; not a row of the specification), window 0.9 +- 0.04 V: met
  - schematic: worst sf_125C_1.98V = 0.934 V, margin +0.005993 V, run `study/sch/sf_125C_1.98V/20261218T022103Z`
  - extracted (R+C): worst tt_125C_1.98V = 0.9292 V, margin +0.01081 V, run `study/pex/tt_125C_1.98V/20261218T022103Z`
- common-mode loop phase margin at Vod = 0, +0.8 and -0.8 V (project check of the CMFB loop; not a row of the specification), limit >= 45 deg: met
  - schematic: worst sf_125C_1.98V zero = 65.76 deg, margin +20.76 deg, run `study/sch/sf_125C_1.98V/20261218T022103Z`
  - extracted (R+C): worst sf_125C_1.98V zero = 58.48 deg, margin +13.48 deg, run `study/pex/sf_125C_1.98V/20261218T022103Z`

## Common-mode loop (project figures)

The project's own figures (the specification binds no row to them). Loop gain: the bench copy of the DUT has the gate or bulk terminals that sense OUTP and OUTN moved to a probe node per side, joined back to the output by a series voltage injection, with a shunt current injection at the sense node. Four AC runs per servo point (voltage, then current, on each side alone) give the admittance matrix of the network seen from the probe's four nodes; the loop gain T of the two breaks together is det(Ycl)/det(Y0) - 1 (Ycl: the closed loop's node admittance; Y0: the same with the forward transmission replaced by the reverse one), exact whether or not the two sides are alike. Shown: T at the lowest frequency (1 Hz), its unity-gain frequency and phase margin; in brackets the independent phase margin: Middlebrook's voltage and current injections combined on each side alone, the two combined as one control node carrying the loop implies. In the last column, as information, Middlebrook's formula on the same injection on both sides (the common-mode injection): at Vod = 0 the circuit is symmetric and it equals T; at Vod = +-0.8 V the two sides differ and it is a single-loop view that need not describe the loop. Capacitors from the control node to the outputs, where a cell has them, stay connected (a local loop inside the one broken here). Step (at Vod = 0): VCM steps by 5 mV: overshoot in % of the output common mode's final change, recovery to within 5 % of it, with the linear prediction from the AC response in brackets; then both outputs are pulled toward VSS and later toward VDD by a 1 mA current pulse (limited near the rail) for 200 ns and released: recovery to within 5 mV of the output common mode before the pull, with the closed-loop instance's (measured by ngspice) in brackets, and the extreme output common mode reached after release. A response that does not recover fails the bench.

| condition | view | point | loop gain at 1 Hz (dB) | unity-gain (MHz) | phase margin (deg) | common-mode injection: gain (dB), phase margin (deg) |
|---|---|---|---|---|---|---|
| ss_m40C_1.62V | sch | zero | 60.18 | 65.35 | 70.59 (70.59) | 60.18, 70.59 |
| ss_m40C_1.62V | sch | pos | 52.23 | 30.21 | 81.3 (81.29) | 0.718, 83.57 |
| ss_m40C_1.62V | sch | neg | 52.23 | 30.21 | 81.3 (81.29) | 0.718, 83.57 |
| ss_m40C_1.8V | sch | zero | 61.8 | 67.58 | 69.95 (69.95) | 61.8, 69.95 |
| ss_m40C_1.8V | sch | pos | 53.96 | 30.34 | 81.2 (81.19) | 0.6261, 83.42 |
| ss_m40C_1.8V | sch | neg | 53.96 | 30.34 | 81.2 (81.19) | 0.6261, 83.42 |
| ss_m40C_1.98V | sch | zero | 62.78 | 68.95 | 69.66 (69.66) | 62.78, 69.66 |
| ss_m40C_1.98V | sch | pos | 54.95 | 30.21 | 81.26 (81.26) | 0.5624, 83.42 |
| ss_m40C_1.98V | sch | neg | 54.95 | 30.21 | 81.26 (81.26) | 0.5624, 83.42 |
| ss_27C_1.62V | sch | zero | 60.39 | 62.8 | 68.73 (68.73) | 60.39, 68.73 |
| ss_27C_1.62V | sch | pos | 47.62 | 20.31 | 83.5 (83.5) | 1.822, 85.01 |
| ss_27C_1.62V | sch | neg | 47.62 | 20.31 | 83.5 (83.5) | 1.822, 85.01 |
| ss_27C_1.8V | sch | zero | 62.1 | 64.35 | 68.23 (68.23) | 62.1, 68.23 |
| ss_27C_1.8V | sch | pos | 50.24 | 19.82 | 83.6 (83.6) | 1.357, 85.21 |
| ss_27C_1.8V | sch | neg | 50.24 | 19.82 | 83.6 (83.6) | 1.357, 85.21 |
| ss_27C_1.98V | sch | zero | 63.19 | 65.36 | 67.97 (67.97) | 63.19, 67.97 |
| ss_27C_1.98V | sch | pos | 51.41 | 19.26 | 83.79 (83.79) | 1.144, 85.43 |
| ss_27C_1.98V | sch | neg | 51.41 | 19.26 | 83.79 (83.79) | 1.144, 85.43 |
| ss_125C_1.62V | sch | zero | 58.7 | 58.44 | 67.33 (67.33) | 58.7, 67.33 |
| ss_125C_1.62V | sch | pos | 16.62 | 6.784 | 97.27 (97.27) | 4.169, none |
| ss_125C_1.62V | sch | neg | 16.62 | 6.784 | 97.27 (97.27) | 4.169, none |
| ss_125C_1.8V | sch | zero | 61.03 | 59.61 | 66.88 (66.88) | 61.03, 66.88 |
| ss_125C_1.8V | sch | pos | 35.56 | 5.886 | 89.5 (89.5) | 10.5, 89.91 |
| ss_125C_1.8V | sch | neg | 35.56 | 5.886 | 89.5 (89.5) | 10.5, 89.91 |
| ss_125C_1.98V | sch | zero | 62.39 | 60.4 | 66.65 (66.65) | 62.39, 66.65 |
| ss_125C_1.98V | sch | pos | 37.79 | 4.892 | 89.75 (89.75) | 7.124, 90.39 |
| ss_125C_1.98V | sch | neg | 37.79 | 4.892 | 89.75 (89.75) | 7.124, 90.39 |
| ff_m40C_1.62V | sch | zero | 60.19 | 67.86 | 70.58 (70.58) | 60.19, 70.58 |
| ff_m40C_1.62V | sch | pos | 51.29 | 28.39 | 81.5 (81.5) | 0.9029, 83.47 |
| ff_m40C_1.62V | sch | neg | 51.29 | 28.39 | 81.5 (81.5) | 0.9029, 83.47 |
| ff_m40C_1.8V | sch | zero | 61.64 | 69.44 | 70.24 (70.24) | 61.64, 70.24 |
| ff_m40C_1.8V | sch | pos | 52.95 | 28.42 | 81.47 (81.47) | 0.7816, 83.45 |
| ff_m40C_1.8V | sch | neg | 52.95 | 28.42 | 81.47 (81.47) | 0.7816, 83.45 |
| ff_m40C_1.98V | sch | zero | 62.63 | 70.47 | 70.09 (70.09) | 62.63, 70.09 |
| ff_m40C_1.98V | sch | pos | 53.97 | 28.32 | 81.52 (81.52) | 0.7128, 83.52 |
| ff_m40C_1.98V | sch | neg | 53.97 | 28.32 | 81.52 (81.52) | 0.7128, 83.52 |
| ff_27C_1.62V | sch | zero | 60.39 | 64.94 | 68.81 (68.81) | 60.39, 68.81 |
| ff_27C_1.62V | sch | pos | 44.7 | 15.82 | 84.87 (84.87) | 3.576, 85.76 |
| ff_27C_1.62V | sch | neg | 44.7 | 15.82 | 84.87 (84.87) | 3.576, 85.76 |
| ff_27C_1.8V | sch | zero | 62.02 | 66.12 | 68.5 (68.5) | 62.02, 68.5 |
| ff_27C_1.8V | sch | pos | 47.44 | 15.22 | 84.97 (84.97) | 2.619, 85.98 |
| ff_27C_1.8V | sch | neg | 47.44 | 15.22 | 84.97 (84.97) | 2.619, 85.98 |
| ff_27C_1.98V | sch | zero | 63.11 | 66.92 | 68.34 (68.34) | 63.11, 68.34 |
| ff_27C_1.98V | sch | pos | 48.62 | 14.66 | 85.15 (85.15) | 2.287, 86.2 |
| ff_27C_1.98V | sch | neg | 48.62 | 14.66 | 85.15 (85.15) | 2.287, 86.2 |
| ff_125C_1.62V | sch | zero | 58.91 | 61.29 | 66.98 (66.98) | 58.91, 66.98 |
| ff_125C_1.62V | sch | pos | 29.02 | 1.902 | 92.79 (92.82) | 1.987, 145.8 |
| ff_125C_1.62V | sch | neg | 29.02 | 1.902 | 92.79 (92.82) | 1.987, 145.8 |
| ff_125C_1.8V | sch | zero | 61.19 | 62.26 | 66.67 (66.67) | 61.19, 66.67 |
| ff_125C_1.8V | sch | pos | 41.36 | 6.123 | 88.05 (87.97) | 0.2962, 107 |
| ff_125C_1.8V | sch | neg | 41.36 | 6.123 | 88.05 (87.97) | 0.2962, 107 |
| ff_125C_1.98V | sch | zero | 62.57 | 62.91 | 66.51 (66.51) | 62.57, 66.51 |
| ff_125C_1.98V | sch | pos | 44.67 | 8.308 | 88.77 (88.76) | 4.158, 89.79 |
| ff_125C_1.98V | sch | neg | 44.67 | 8.308 | 88.77 (88.76) | 4.158, 89.79 |
| sf_m40C_1.62V | sch | zero | 60.87 | 71.92 | 68.99 (68.99) | 60.87, 68.99 |
| sf_m40C_1.62V | sch | pos | 48.54 | 21.32 | 83.48 (83.48) | 2.634, 84.35 |
| sf_m40C_1.62V | sch | neg | 48.54 | 21.32 | 83.48 (83.48) | 2.634, 84.35 |
| sf_m40C_1.8V | sch | zero | 62.54 | 74.23 | 68.21 (68.21) | 62.54, 68.21 |
| sf_m40C_1.8V | sch | pos | 50.38 | 21.11 | 83.37 (83.37) | 2.209, 84.29 |
| sf_m40C_1.8V | sch | neg | 50.38 | 21.11 | 83.37 (83.37) | 2.209, 84.29 |
| sf_m40C_1.98V | sch | zero | 63.55 | 75.48 | 67.98 (67.98) | 63.55, 67.98 |
| sf_m40C_1.98V | sch | pos | 51.32 | 20.63 | 83.52 (83.52) | 1.989, 84.49 |
| sf_m40C_1.98V | sch | neg | 51.32 | 20.63 | 83.52 (83.52) | 1.989, 84.49 |
| sf_27C_1.62V | sch | zero | 60.81 | 67.03 | 67.7 (67.7) | 60.81, 67.7 |
| sf_27C_1.62V | sch | pos | 32.9 | 5.957 | 89.33 (89.33) | 32.28, none |
| sf_27C_1.62V | sch | neg | 32.9 | 5.957 | 89.33 (89.33) | 32.28, none |
| sf_27C_1.8V | sch | zero | 62.54 | 68.67 | 67.15 (67.15) | 62.54, 67.15 |
| sf_27C_1.8V | sch | pos | 36.28 | 4.564 | 89.38 (89.38) | 13.02, 89.54 |
| sf_27C_1.8V | sch | neg | 36.28 | 4.564 | 89.38 (89.38) | 13.02, 89.54 |
| sf_27C_1.98V | sch | zero | 63.64 | 69.64 | 66.94 (66.94) | 63.64, 66.94 |
| sf_27C_1.98V | sch | pos | 35.54 | 3.372 | 89.92 (89.92) | 11.79, 90.18 |
| sf_27C_1.98V | sch | neg | 35.54 | 3.372 | 89.92 (89.92) | 11.79, 90.18 |
| sf_125C_1.62V | sch | zero | 59.06 | 61.99 | 66.44 (66.44) | 59.06, 66.44 |
| sf_125C_1.62V | sch | pos | 37.14 | 4.619 | 89.3 (89.32) | 0.3339, 165.1 |
| sf_125C_1.62V | sch | neg | 37.14 | 4.619 | 89.3 (89.32) | 0.3339, 165.1 |
| sf_125C_1.8V | sch | zero | 61.39 | 63.23 | 65.98 (65.98) | 61.39, 65.98 |
| sf_125C_1.8V | sch | pos | 46.35 | 10.52 | 86.54 (86.42) | 0.1839, 102 |
| sf_125C_1.8V | sch | neg | 46.35 | 10.52 | 86.54 (86.42) | 0.1839, 102 |
| sf_125C_1.98V | sch | zero | 62.77 | 64 | 65.76 (65.76) | 62.77, 65.76 |
| sf_125C_1.98V | sch | pos | 48.98 | 13.29 | 86.49 (86.47) | 1.979, 88.13 |
| sf_125C_1.98V | sch | neg | 48.98 | 13.29 | 86.49 (86.47) | 1.979, 88.13 |
| fs_m40C_1.62V | sch | zero | 59.41 | 61.26 | 72.23 (72.23) | 59.41, 72.23 |
| fs_m40C_1.62V | sch | pos | 52.84 | 32.2 | 81.08 (81.07) | 0.4546, 84.17 |
| fs_m40C_1.62V | sch | neg | 52.84 | 32.2 | 81.08 (81.07) | 0.4546, 84.17 |
| fs_m40C_1.8V | sch | zero | 60.9 | 63.04 | 71.82 (71.82) | 60.9, 71.82 |
| fs_m40C_1.8V | sch | pos | 54.46 | 32.5 | 80.98 (80.97) | 0.4094, 83.98 |
| fs_m40C_1.8V | sch | neg | 54.46 | 32.5 | 80.98 (80.97) | 0.4094, 83.98 |
| fs_m40C_1.98V | sch | zero | 61.93 | 64.29 | 71.54 (71.54) | 61.93, 71.54 |
| fs_m40C_1.98V | sch | pos | 55.49 | 32.6 | 80.97 (80.96) | 0.3851, 83.92 |
| fs_m40C_1.98V | sch | neg | 55.49 | 32.6 | 80.97 (80.96) | 0.3851, 83.92 |
| fs_27C_1.62V | sch | zero | 60 | 61.02 | 69.62 (69.62) | 60, 69.62 |
| fs_27C_1.62V | sch | pos | 49.28 | 23.47 | 82.55 (82.54) | 1.196, 84.52 |
| fs_27C_1.62V | sch | neg | 49.28 | 23.47 | 82.55 (82.54) | 1.196, 84.52 |
| fs_27C_1.8V | sch | zero | 61.65 | 62.29 | 69.28 (69.28) | 61.65, 69.28 |
| fs_27C_1.8V | sch | pos | 51.68 | 23.21 | 82.61 (82.6) | 0.9408, 84.63 |
| fs_27C_1.8V | sch | neg | 51.68 | 23.21 | 82.61 (82.6) | 0.9408, 84.63 |
| fs_27C_1.98V | sch | zero | 62.75 | 63.21 | 69.07 (69.07) | 62.75, 69.07 |
| fs_27C_1.98V | sch | pos | 52.9 | 22.88 | 82.73 (82.73) | 0.8382, 84.77 |
| fs_27C_1.98V | sch | neg | 52.9 | 22.88 | 82.73 (82.73) | 0.8382, 84.77 |
| fs_125C_1.62V | sch | zero | 58.59 | 57.97 | 67.67 (67.67) | 58.59, 67.67 |
| fs_125C_1.62V | sch | pos | 24.7 | 9.631 | 90.58 (90.58) | 12.33, none |
| fs_125C_1.62V | sch | neg | 24.7 | 9.631 | 90.58 (90.58) | 12.33, none |
| fs_125C_1.8V | sch | zero | 60.88 | 58.96 | 67.32 (67.32) | 60.88, 67.32 |
| fs_125C_1.8V | sch | pos | 40.51 | 9.001 | 87.79 (87.79) | 5.062, 88.69 |
| fs_125C_1.8V | sch | neg | 40.51 | 9.001 | 87.79 (87.79) | 5.062, 88.69 |
| fs_125C_1.98V | sch | zero | 62.25 | 59.67 | 67.12 (67.12) | 62.25, 67.12 |
| fs_125C_1.98V | sch | pos | 42.74 | 8.213 | 88.01 (88.01) | 3.916, 89.02 |
| fs_125C_1.98V | sch | neg | 42.74 | 8.213 | 88.01 (88.01) | 3.916, 89.02 |
| tt_m40C_1.62V | sch | zero | 60.54 | 69.06 | 69.65 (69.65) | 60.54, 69.65 |
| tt_m40C_1.62V | sch | pos | 51.16 | 27.71 | 81.78 (81.78) | 1.12, 83.47 |
| tt_m40C_1.62V | sch | neg | 51.16 | 27.71 | 81.78 (81.78) | 1.12, 83.47 |
| tt_m40C_1.8V | sch | zero | 62.08 | 70.96 | 69.19 (69.19) | 62.08, 69.19 |
| tt_m40C_1.8V | sch | pos | 52.85 | 27.58 | 81.79 (81.78) | 0.9714, 83.5 |
| tt_m40C_1.8V | sch | neg | 52.85 | 27.58 | 81.79 (81.78) | 0.9714, 83.5 |
| tt_m40C_1.98V | sch | zero | 63.08 | 72.15 | 68.95 (68.95) | 63.08, 68.95 |
| tt_m40C_1.98V | sch | pos | 53.83 | 27.32 | 81.89 (81.89) | 0.89, 83.62 |
| tt_m40C_1.98V | sch | neg | 53.83 | 27.32 | 81.89 (81.89) | 0.89, 83.62 |
| tt_27C_1.62V | sch | zero | 60.62 | 65.37 | 68.08 (68.08) | 60.62, 68.08 |
| tt_27C_1.62V | sch | pos | 44.42 | 15.49 | 85.11 (85.11) | 3.867, 85.96 |
| tt_27C_1.62V | sch | neg | 44.41 | 15.49 | 85.11 (85.11) | 3.867, 85.96 |
| tt_27C_1.8V | sch | zero | 62.29 | 66.74 | 67.68 (67.68) | 62.29, 67.68 |
| tt_27C_1.8V | sch | pos | 47.24 | 14.7 | 85.29 (85.29) | 2.81, 86.26 |
| tt_27C_1.8V | sch | neg | 47.24 | 14.7 | 85.29 (85.29) | 2.81, 86.26 |
| tt_27C_1.98V | sch | zero | 63.39 | 67.65 | 67.48 (67.48) | 63.39, 67.48 |
| tt_27C_1.98V | sch | pos | 48.31 | 13.96 | 85.54 (85.54) | 2.489, 86.56 |
| tt_27C_1.98V | sch | neg | 48.31 | 13.96 | 85.54 (85.54) | 2.489, 86.56 |
| tt_125C_1.62V | sch | zero | 58.94 | 60.76 | 66.67 (66.67) | 58.94, 66.67 |
| tt_125C_1.62V | sch | pos | 20.28 | 0.7659 | 103.6 (103.6) | 25.41, 100.5 |
| tt_125C_1.62V | sch | neg | 20.28 | 0.7659 | 103.6 (103.6) | 25.41, 100.5 |
| tt_125C_1.8V | sch | zero | 61.26 | 61.84 | 66.29 (66.29) | 61.26, 66.29 |
| tt_125C_1.8V | sch | pos | 36.62 | 3.651 | 89.67 (89.63) | 0.6765, 111.9 |
| tt_125C_1.8V | sch | neg | 36.62 | 3.651 | 89.67 (89.63) | 0.6766, 111.9 |
| tt_125C_1.98V | sch | zero | 62.63 | 62.56 | 66.11 (66.11) | 62.63, 66.11 |
| tt_125C_1.98V | sch | pos | 41.01 | 5.508 | 90.21 (90.2) | 5.839, 91.13 |
| tt_125C_1.98V | sch | neg | 41.01 | 5.508 | 90.21 (90.2) | 5.839, 91.13 |
| ss_m40C_1.62V | pex | zero | 58.69 | 54.02 | 67.29 (67.35) | 58.69, 67.32 |
| ss_m40C_1.62V | pex | pos | 52.24 | 28.8 | 78.61 (78.6) | 0.3304, 82.72 |
| ss_m40C_1.62V | pex | neg | 52.24 | 28.66 | 78.82 (78.81) | 0.3308, 82.65 |
| ss_m40C_1.8V | pex | zero | 60.39 | 56.16 | 66.39 (66.44) | 60.39, 66.42 |
| ss_m40C_1.8V | pex | pos | 54.05 | 29.34 | 78.27 (78.26) | 0.3, 82.16 |
| ss_m40C_1.8V | pex | neg | 54.04 | 29.2 | 78.49 (78.48) | 0.3003, 82.11 |
| ss_m40C_1.98V | pex | zero | 61.41 | 57.44 | 65.88 (65.93) | 61.41, 65.9 |
| ss_m40C_1.98V | pex | pos | 55.11 | 29.51 | 78.19 (78.18) | 0.2798, 81.92 |
| ss_m40C_1.98V | pex | neg | 55.11 | 29.37 | 78.42 (78.41) | 0.2801, 81.87 |
| ss_27C_1.62V | pex | zero | 59.36 | 53.45 | 63.78 (63.84) | 59.36, 63.81 |
| ss_27C_1.62V | pex | pos | 49.29 | 22.08 | 79.82 (79.81) | 0.823, 82.66 |
| ss_27C_1.62V | pex | neg | 49.28 | 21.98 | 80.07 (80.07) | 0.8245, 82.62 |
| ss_27C_1.8V | pex | zero | 61.09 | 54.87 | 63.08 (63.14) | 61.09, 63.11 |
| ss_27C_1.8V | pex | pos | 51.76 | 22.02 | 79.79 (79.78) | 0.6493, 82.65 |
| ss_27C_1.8V | pex | neg | 51.75 | 21.91 | 80.05 (80.05) | 0.6504, 82.63 |
| ss_27C_1.98V | pex | zero | 62.2 | 55.81 | 62.68 (62.75) | 62.2, 62.71 |
| ss_27C_1.98V | pex | pos | 53 | 21.81 | 79.9 (79.89) | 0.5678, 82.75 |
| ss_27C_1.98V | pex | neg | 52.99 | 21.7 | 80.17 (80.16) | 0.5688, 82.73 |
| ss_125C_1.62V | pex | zero | 57.94 | 50.4 | 61.26 (61.33) | 57.94, 61.29 |
| ss_125C_1.62V | pex | pos | 30.97 | 12.14 | 85.75 (85.75) | 10.23, 86.56 |
| ss_125C_1.62V | pex | neg | 30.93 | 12.07 | 86.08 (86.08) | 10.3, 86.59 |
| ss_125C_1.8V | pex | zero | 60.24 | 51.42 | 60.64 (60.71) | 60.24, 60.67 |
| ss_125C_1.8V | pex | pos | 43.98 | 11.83 | 84.5 (84.51) | 2.144, 86.52 |
| ss_125C_1.8V | pex | neg | 43.96 | 11.76 | 84.84 (84.84) | 2.151, 86.57 |
| ss_125C_1.98V | pex | zero | 61.6 | 52.11 | 60.27 (60.34) | 61.6, 60.31 |
| ss_125C_1.98V | pex | pos | 46.22 | 11.28 | 84.81 (84.81) | 1.627, 86.93 |
| ss_125C_1.98V | pex | neg | 46.2 | 11.21 | 85.16 (85.16) | 1.632, 87 |
| ff_m40C_1.62V | pex | zero | 59.39 | 58.73 | 65.52 (65.58) | 59.39, 65.55 |
| ff_m40C_1.62V | pex | pos | 51.45 | 27.08 | 78.66 (78.66) | 0.5142, 81.88 |
| ff_m40C_1.62V | pex | neg | 51.45 | 26.95 | 78.88 (78.88) | 0.5147, 81.82 |
| ff_m40C_1.8V | pex | zero | 60.88 | 60.21 | 64.96 (65.03) | 60.88, 64.99 |
| ff_m40C_1.8V | pex | pos | 53.13 | 27.27 | 78.56 (78.55) | 0.4537, 81.74 |
| ff_m40C_1.8V | pex | neg | 53.13 | 27.14 | 78.79 (78.78) | 0.4541, 81.68 |
| ff_m40C_1.98V | pex | zero | 61.89 | 61.16 | 64.66 (64.73) | 61.89, 64.69 |
| ff_m40C_1.98V | pex | pos | 54.19 | 27.29 | 78.57 (78.56) | 0.4193, 81.73 |
| ff_m40C_1.98V | pex | neg | 54.18 | 27.16 | 78.8 (78.79) | 0.4196, 81.68 |
| ff_27C_1.62V | pex | zero | 59.81 | 56.86 | 62.46 (62.53) | 59.81, 62.49 |
| ff_27C_1.62V | pex | pos | 46.57 | 17.49 | 81.8 (81.8) | 1.719, 83.7 |
| ff_27C_1.62V | pex | neg | 46.56 | 17.39 | 82.08 (82.08) | 1.723, 83.67 |
| ff_27C_1.8V | pex | zero | 61.45 | 57.92 | 61.98 (62.05) | 61.45, 62.01 |
| ff_27C_1.8V | pex | pos | 49.17 | 17.15 | 81.9 (81.9) | 1.303, 83.9 |
| ff_27C_1.8V | pex | neg | 49.16 | 17.06 | 82.19 (82.19) | 1.306, 83.89 |
| ff_27C_1.98V | pex | zero | 62.55 | 58.64 | 61.7 (61.76) | 62.55, 61.73 |
| ff_27C_1.98V | pex | pos | 50.43 | 16.8 | 82.08 (82.08) | 1.143, 84.12 |
| ff_27C_1.98V | pex | neg | 50.42 | 16.71 | 82.38 (82.38) | 1.145, 84.12 |
| ff_125C_1.62V | pex | zero | 58.45 | 53.82 | 59.53 (59.6) | 58.45, 59.56 |
| ff_125C_1.62V | pex | pos | 12.23 | 0.3926 | 126.9 (126.9) | 5.2, none |
| ff_125C_1.62V | pex | neg | 12.33 | 0.3948 | 126.4 (126.4) | 5.293, none |
| ff_125C_1.8V | pex | zero | 60.72 | 54.66 | 59.08 (59.15) | 60.72, 59.11 |
| ff_125C_1.8V | pex | pos | 29.26 | 1.759 | 94.16 (94.17) | 2.861, 110.9 |
| ff_125C_1.8V | pex | neg | 29.39 | 1.78 | 94.33 (94.35) | 2.778, 111.5 |
| ff_125C_1.98V | pex | zero | 62.09 | 55.24 | 58.82 (58.9) | 62.09, 58.86 |
| ff_125C_1.98V | pex | pos | 34.94 | 2.825 | 91.63 (91.76) | 9.767, 92.31 |
| ff_125C_1.98V | pex | neg | 35.04 | 2.868 | 92.02 (92.14) | 9.696, 92.97 |
| sf_m40C_1.62V | pex | zero | 59.98 | 60.96 | 64.05 (64.12) | 59.98, 64.09 |
| sf_m40C_1.62V | pex | pos | 50.28 | 23.68 | 79.89 (79.89) | 0.9416, 82.15 |
| sf_m40C_1.62V | pex | neg | 50.27 | 23.56 | 80.13 (80.13) | 0.9427, 82.08 |
| sf_m40C_1.8V | pex | zero | 61.72 | 63.1 | 63.12 (63.18) | 61.72, 63.15 |
| sf_m40C_1.8V | pex | pos | 52.21 | 23.95 | 79.62 (79.62) | 0.8136, 81.88 |
| sf_m40C_1.8V | pex | neg | 52.2 | 23.83 | 79.88 (79.88) | 0.8145, 81.83 |
| sf_m40C_1.98V | pex | zero | 62.75 | 64.2 | 62.72 (62.79) | 62.75, 62.75 |
| sf_m40C_1.98V | pex | pos | 53.26 | 23.82 | 79.69 (79.69) | 0.7402, 81.98 |
| sf_m40C_1.98V | pex | neg | 53.25 | 23.7 | 79.96 (79.95) | 0.7411, 81.94 |
| sf_27C_1.62V | pex | zero | 60.18 | 57.65 | 61.63 (61.7) | 60.18, 61.66 |
| sf_27C_1.62V | pex | pos | 43.51 | 13.21 | 83.96 (83.96) | 3.485, 85.18 |
| sf_27C_1.62V | pex | neg | 43.5 | 13.13 | 84.26 (84.26) | 3.495, 85.17 |
| sf_27C_1.8V | pex | zero | 61.92 | 59.08 | 60.9 (60.97) | 61.92, 60.93 |
| sf_27C_1.8V | pex | pos | 46.52 | 12.7 | 84.11 (84.11) | 2.485, 85.48 |
| sf_27C_1.8V | pex | neg | 46.5 | 12.62 | 84.44 (84.44) | 2.491, 85.5 |
| sf_27C_1.98V | pex | zero | 63.02 | 59.92 | 60.55 (60.62) | 63.02, 60.59 |
| sf_27C_1.98V | pex | pos | 47.65 | 12.11 | 84.4 (84.4) | 2.177, 85.83 |
| sf_27C_1.98V | pex | neg | 47.64 | 12.04 | 84.73 (84.73) | 2.183, 85.86 |
| sf_125C_1.62V | pex | zero | 58.59 | 53.69 | 59.39 (59.46) | 58.59, 59.42 |
| sf_125C_1.62V | pex | pos | 22.6 | 0.9464 | 99.95 (99.95) | 11.48, 112.2 |
| sf_125C_1.62V | pex | neg | 22.69 | 0.9563 | 99.82 (99.82) | 11.21, 112.8 |
| sf_125C_1.8V | pex | zero | 60.89 | 54.74 | 58.79 (58.86) | 60.89, 58.83 |
| sf_125C_1.8V | pex | pos | 37.66 | 3.91 | 89.05 (89.04) | 0.6179, 109.3 |
| sf_125C_1.8V | pex | neg | 37.71 | 3.939 | 89.31 (89.29) | 0.6116, 109.7 |
| sf_125C_1.98V | pex | zero | 62.25 | 55.4 | 58.48 (58.55) | 62.25, 58.52 |
| sf_125C_1.98V | pex | pos | 41.58 | 5.626 | 89.43 (89.56) | 5.929, 90.24 |
| sf_125C_1.98V | pex | neg | 41.63 | 5.683 | 89.78 (89.91) | 5.902, 90.9 |
| fs_m40C_1.62V | pex | zero | 58 | 51.67 | 68.65 (68.71) | 58, 68.68 |
| fs_m40C_1.62V | pex | pos | 52.3 | 29.42 | 78.71 (78.7) | 0.2537, 83.6 |
| fs_m40C_1.62V | pex | neg | 52.3 | 29.28 | 78.9 (78.89) | 0.254, 83.53 |
| fs_m40C_1.8V | pex | zero | 59.55 | 53.35 | 67.97 (68.02) | 59.55, 68 |
| fs_m40C_1.8V | pex | pos | 53.97 | 29.93 | 78.45 (78.44) | 0.2329, 83.12 |
| fs_m40C_1.8V | pex | neg | 53.97 | 29.79 | 78.65 (78.64) | 0.2331, 83.05 |
| fs_m40C_1.98V | pex | zero | 60.61 | 54.53 | 67.53 (67.58) | 60.61, 67.55 |
| fs_m40C_1.98V | pex | pos | 55.05 | 30.21 | 78.34 (78.33) | 0.2219, 82.85 |
| fs_m40C_1.98V | pex | neg | 55.04 | 30.07 | 78.54 (78.53) | 0.2222, 82.79 |
| fs_27C_1.62V | pex | zero | 59.02 | 52.84 | 64.28 (64.34) | 59.02, 64.31 |
| fs_27C_1.62V | pex | pos | 49.76 | 23.37 | 79.33 (79.32) | 0.7063, 82.37 |
| fs_27C_1.62V | pex | neg | 49.75 | 23.26 | 79.58 (79.57) | 0.7075, 82.34 |
| fs_27C_1.8V | pex | zero | 60.69 | 54.01 | 63.74 (63.8) | 60.69, 63.77 |
| fs_27C_1.8V | pex | pos | 52.12 | 23.33 | 79.31 (79.31) | 0.569, 82.38 |
| fs_27C_1.8V | pex | neg | 52.11 | 23.21 | 79.58 (79.57) | 0.5699, 82.35 |
| fs_27C_1.98V | pex | zero | 61.8 | 54.86 | 63.39 (63.45) | 61.8, 63.42 |
| fs_27C_1.98V | pex | pos | 53.37 | 23.19 | 79.39 (79.39) | 0.5125, 82.45 |
| fs_27C_1.98V | pex | neg | 53.36 | 23.08 | 79.66 (79.66) | 0.5134, 82.43 |
| fs_125C_1.62V | pex | zero | 57.83 | 50.67 | 61.11 (61.18) | 57.83, 61.14 |
| fs_125C_1.62V | pex | pos | 32.14 | 12.59 | 85.33 (85.33) | 8.909, 86.29 |
| fs_125C_1.62V | pex | neg | 32.1 | 12.52 | 85.66 (85.66) | 8.966, 86.32 |
| fs_125C_1.8V | pex | zero | 60.13 | 51.54 | 60.6 (60.66) | 60.13, 60.63 |
| fs_125C_1.8V | pex | pos | 44.32 | 12.29 | 84.29 (84.29) | 2.113, 86.28 |
| fs_125C_1.8V | pex | neg | 44.3 | 12.22 | 84.63 (84.64) | 2.121, 86.34 |
| fs_125C_1.98V | pex | zero | 61.5 | 52.17 | 60.28 (60.34) | 61.5, 60.31 |
| fs_125C_1.98V | pex | pos | 46.54 | 11.77 | 84.56 (84.57) | 1.66, 86.64 |
| fs_125C_1.98V | pex | neg | 46.52 | 11.7 | 84.92 (84.92) | 1.665, 86.7 |
| tt_m40C_1.62V | pex | zero | 59.46 | 58.74 | 65.12 (65.18) | 59.46, 65.15 |
| tt_m40C_1.62V | pex | pos | 51.57 | 27.36 | 78.74 (78.73) | 0.5536, 81.79 |
| tt_m40C_1.62V | pex | neg | 51.56 | 27.22 | 78.96 (78.96) | 0.5543, 81.72 |
| tt_m40C_1.8V | pex | zero | 61.04 | 60.53 | 64.39 (64.45) | 61.04, 64.42 |
| tt_m40C_1.8V | pex | pos | 53.31 | 27.55 | 78.61 (78.61) | 0.4912, 81.62 |
| tt_m40C_1.8V | pex | neg | 53.3 | 27.42 | 78.85 (78.85) | 0.4919, 81.57 |
| tt_m40C_1.98V | pex | zero | 62.08 | 61.65 | 64 (64.06) | 62.08, 64.03 |
| tt_m40C_1.98V | pex | pos | 54.35 | 27.53 | 78.64 (78.63) | 0.4566, 81.64 |
| tt_m40C_1.98V | pex | neg | 54.34 | 27.4 | 78.88 (78.88) | 0.4572, 81.59 |
| tt_27C_1.62V | pex | zero | 59.84 | 56.58 | 62.2 (62.27) | 59.84, 62.23 |
| tt_27C_1.62V | pex | pos | 47.07 | 18.38 | 81.47 (81.47) | 1.562, 83.48 |
| tt_27C_1.62V | pex | neg | 47.05 | 18.29 | 81.75 (81.75) | 1.566, 83.46 |
| tt_27C_1.8V | pex | zero | 61.53 | 57.81 | 61.6 (61.67) | 61.53, 61.63 |
| tt_27C_1.8V | pex | pos | 49.7 | 18.02 | 81.61 (81.61) | 1.19, 83.71 |
| tt_27C_1.8V | pex | neg | 49.69 | 17.93 | 81.9 (81.9) | 1.193, 83.7 |
| tt_27C_1.98V | pex | zero | 62.64 | 58.63 | 61.25 (61.32) | 62.64, 61.29 |
| tt_27C_1.98V | pex | pos | 50.93 | 17.62 | 81.82 (81.82) | 1.053, 83.97 |
| tt_27C_1.98V | pex | neg | 50.92 | 17.52 | 82.12 (82.12) | 1.055, 83.97 |
| tt_125C_1.62V | pex | zero | 58.34 | 52.93 | 59.73 (59.8) | 58.34, 59.76 |
| tt_125C_1.62V | pex | pos | 12.15 | 4.577 | 104.7 (104.7) | 2.928, none |
| tt_125C_1.62V | pex | neg | 12.07 | 4.528 | 105.2 (105.2) | 2.906, none |
| tt_125C_1.8V | pex | zero | 60.64 | 53.87 | 59.2 (59.27) | 60.64, 59.23 |
| tt_125C_1.8V | pex | pos | 30.98 | 3.768 | 90.95 (90.96) | 19.97, 91.19 |
| tt_125C_1.8V | pex | neg | 30.87 | 3.72 | 91.4 (91.4) | 20.43, 91.35 |
| tt_125C_1.98V | pex | zero | 62.02 | 54.51 | 58.89 (58.96) | 62.02, 58.93 |
| tt_125C_1.98V | pex | pos | 33.22 | 2.905 | 91.22 (91.22) | 12.42, 91.77 |
| tt_125C_1.98V | pex | neg | 33.11 | 2.861 | 91.68 (91.68) | 12.59, 91.97 |

| condition | view | step overshoot (%) | step recovery (ns) | pull to VSS: recovery (ns), extreme (V) | pull to VDD: recovery (ns), extreme (V) |
|---|---|---|---|---|---|
| ss_m40C_1.62V | sch | 5.778e-07 (6.833e-04) | 5.401 (5.632) | 21.93 (21.93), 0.04378 | 27.48 (27.48), 1.566 |
| ss_m40C_1.8V | sch | 0.03915 (7.138e-04) | 5.123 (5.316) | 20.72 (20.72), 0.04532 | 31.81 (31.81), 1.746 |
| ss_m40C_1.98V | sch | 0.1991 (7.360e-04) | 4.987 (5.163) | 20.04 (20.04), 0.04648 | 37.28 (37.28), 1.926 |
| ss_27C_1.62V | sch | 0.7552 (0.4418) | 5.282 (5.427) | 18.44 (18.44), 0.05223 | 24.79 (24.79), 1.566 |
| ss_27C_1.8V | sch | 1.084 (0.759) | 5.117 (5.218) | 17.7 (17.7), 0.0536 | 29.84 (29.84), 1.746 |
| ss_27C_1.98V | sch | 1.272 (0.9179) | 5.019 (5.123) | 17.24 (17.24), 0.05473 | 35.51 (35.51), 1.926 |
| ss_125C_1.62V | sch | 1.738 (1.475) | 5.492 (5.577) | 16.39 (16.39), 0.06193 | 19.75 (19.75), 1.565 |
| ss_125C_1.8V | sch | 2.074 (1.769) | 5.337 (5.427) | 15.86 (15.86), 0.06314 | 27.05 (27.05), 1.744 |
| ss_125C_1.98V | sch | 2.241 (1.952) | 5.239 (5.328) | 15.52 (15.52), 0.06421 | 33.11 (33.11), 1.924 |
| ff_m40C_1.62V | sch | 0.7645 (0.617) | 5.076 (5.153) | 19.25 (19.25), 0.0456 | 26.81 (26.81), 1.568 |
| ff_m40C_1.8V | sch | 0.9266 (0.7779) | 4.922 (5.003) | 18.52 (18.52), 0.04662 | 31.76 (31.76), 1.748 |
| ff_m40C_1.98V | sch | 0.9848 (0.8372) | 4.825 (4.91) | 18.11 (18.11), 0.04729 | 37.6 (37.6), 1.928 |
| ff_27C_1.62V | sch | 1.388 (1.255) | 5.102 (5.149) | 16.14 (16.14), 0.05502 | 24.39 (24.39), 1.568 |
| ff_27C_1.8V | sch | 1.533 (1.412) | 4.991 (5.04) | 15.67 (15.67), 0.05602 | 29.9 (29.9), 1.748 |
| ff_27C_1.98V | sch | 1.622 (1.47) | 4.919 (4.969) | 15.37 (15.37), 0.05671 | 35.81 (35.81), 1.928 |
| ff_125C_1.62V | sch | 2.428 (2.301) | 5.21 (5.24) | 13.9 (13.9), 0.06714 | 19.7 (19.7), 1.566 |
| ff_125C_1.8V | sch | 2.595 (2.472) | 5.124 (5.155) | 13.53 (13.53), 0.06815 | 27.16 (27.16), 1.746 |
| ff_125C_1.98V | sch | 2.722 (2.567) | 5.068 (5.1) | 13.32 (13.32), 0.06891 | 33.2 (33.2), 1.926 |
| sf_m40C_1.62V | sch | 1.191 (1.074) | 4.681 (4.717) | 16.87 (16.87), 0.05068 | 26.83 (26.83), 1.568 |
| sf_m40C_1.8V | sch | 1.744 (1.593) | 4.491 (4.532) | 15.83 (15.83), 0.05252 | 31.21 (31.21), 1.748 |
| sf_m40C_1.98V | sch | 1.835 (1.695) | 4.401 (4.444) | 15.42 (15.42), 0.0534 | 36.81 (36.81), 1.928 |
| sf_27C_1.62V | sch | 1.879 (1.764) | 4.88 (4.914) | 14.79 (14.79), 0.05941 | 24.52 (24.52), 1.568 |
| sf_27C_1.8V | sch | 2.251 (2.098) | 4.719 (4.744) | 14.12 (14.12), 0.06092 | 29.41 (29.41), 1.748 |
| sf_27C_1.98V | sch | 2.401 (2.252) | 4.656 (4.681) | 13.8 (13.8), 0.0618 | 35.17 (35.17), 1.927 |
| sf_125C_1.62V | sch | 2.716 (2.605) | 5.138 (5.162) | 13.23 (13.23), 0.07031 | 19.95 (19.95), 1.566 |
| sf_125C_1.8V | sch | 3.074 (2.941) | 5.024 (5.05) | 12.8 (12.8), 0.07164 | 26.74 (26.74), 1.746 |
| sf_125C_1.98V | sch | 3.213 (3.082) | 4.957 (4.983) | 12.56 (12.56), 0.07254 | 32.68 (32.69), 1.926 |
| fs_m40C_1.62V | sch | 4.654e-07 (5.815e-04) | 6.072 (6.462) | 25.12 (25.12), 0.03994 | 27.51 (27.51), 1.566 |
| fs_m40C_1.8V | sch | 4.902e-07 (6.060e-04) | 5.79 (6.153) | 24.08 (24.09), 0.04092 | 32.63 (32.63), 1.746 |
| fs_m40C_1.98V | sch | 5.037e-07 (6.203e-04) | 5.634 (5.968) | 23.38 (23.38), 0.04164 | 38.31 (38.3), 1.926 |
| fs_27C_1.62V | sch | 0.1814 (7.443e-04) | 5.582 (5.742) | 20.03 (20.03), 0.04914 | 24.54 (24.54), 1.566 |
| fs_27C_1.8V | sch | 0.3791 (0.03487) | 5.416 (5.586) | 19.39 (19.39), 0.05008 | 30.38 (30.38), 1.746 |
| fs_27C_1.98V | sch | 0.4996 (0.1565) | 5.293 (5.471) | 18.94 (18.95), 0.0508 | 36.24 (36.24), 1.926 |
| fs_125C_1.62V | sch | 1.444 (1.127) | 5.578 (5.677) | 17.1 (17.1), 0.05978 | 19.34 (19.34), 1.565 |
| fs_125C_1.8V | sch | 1.661 (1.349) | 5.453 (5.555) | 16.64 (16.64), 0.06069 | 27.43 (27.43), 1.745 |
| fs_125C_1.98V | sch | 1.827 (1.478) | 5.364 (5.469) | 16.34 (16.34), 0.06141 | 33.6 (33.6), 1.924 |
| tt_m40C_1.62V | sch | 0.6943 (0.4293) | 4.938 (5.058) | 19.23 (19.23), 0.04668 | 26.79 (26.79), 1.567 |
| tt_m40C_1.8V | sch | 0.9919 (0.6989) | 4.733 (4.854) | 18.37 (18.37), 0.04797 | 31.44 (31.44), 1.747 |
| tt_m40C_1.98V | sch | 1.099 (0.8328) | 4.651 (4.735) | 17.86 (17.87), 0.04878 | 37.12 (37.12), 1.927 |
| tt_27C_1.62V | sch | 1.546 (1.323) | 5.016 (5.085) | 16.49 (16.49), 0.05531 | 24.35 (24.35), 1.567 |
| tt_27C_1.8V | sch | 1.821 (1.587) | 4.876 (4.949) | 15.91 (15.91), 0.05649 | 29.62 (29.62), 1.747 |
| tt_27C_1.98V | sch | 1.932 (1.713) | 4.784 (4.86) | 15.57 (15.57), 0.05731 | 35.42 (35.42), 1.927 |
| tt_125C_1.62V | sch | 2.513 (2.322) | 5.216 (5.263) | 14.63 (14.63), 0.0658 | 19.54 (19.54), 1.565 |
| tt_125C_1.8V | sch | 2.77 (2.548) | 5.117 (5.161) | 14.22 (14.22), 0.0669 | 26.96 (26.96), 1.745 |
| tt_125C_1.98V | sch | 2.932 (2.707) | 5.053 (5.099) | 13.95 (13.95), 0.06772 | 32.99 (32.99), 1.925 |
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
