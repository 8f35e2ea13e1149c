# ota_cmfb_gatepair: datasheet

folded-cascode OTA, CMFB (b): two gate-driven differential pairs.

Written by `python -m capshare judge` from the bench results; each figure is held against the specification's row (the specification, Requirements item 2). A view without results is shown as not run and fails the row.

## Runs

- schematic (sch): set `study`, invocation 20261217T180851Z, DUT netlist `build/ota_cmfb_gatepair/ota_cmfb_gatepair.spice` (sha256 4b2165212447a9d0...); Monte Carlo run `study/sch/tt_mm_27C_1.8V_mc/20261217T180851Z`
- extracted (R+C) (pex): set `study`, invocation 20261217T180851Z, DUT netlist `build/ota_cmfb_gatepair/ota_cmfb_gatepair.pexr.spice` (sha256 c0d3e8e04c027cc2...); Monte Carlo run `study/pex/tt_mm_27C_1.8V_mc/20261217T180851Z`

## Extracted netlist: the reduction and its check

The extracted view's benches simulate Magic's flattened R+C extraction reduced by `capshare/pexreduce.py`: resistors below 10 ohm shorted; then every internal node (no device terminal, no port) of at most 6 resistors whose RC time constant is below 1e-12 s eliminated by a star-mesh transform, exact at DC, its capacitance shared among its neighbours in proportion to their conductances (a pole at 159 GHz or above, far above the unity-gain frequency); parallel elements merged. The full extraction stays the reference: at the nominal condition the same bench runs on it and every figure of its bounds is compared with the reduced netlist's (`capshare/pexcheck.py`); the bounds are the project's own.

Counts: resistors 9287 full, 1964 reduced; capacitors 2812 full, 1111 reduced; 92 device fingers; 537 nodes left after 1489 eliminated.

Comparison at tt_27C_1.8V (set study): reduced `build/ota_cmfb_gatepair/ota_cmfb_gatepair.pexr.spice` (run `study/pex/tt_27C_1.8V/20261217T180851Z`, 21.52 s CPU) against full `build/ota_cmfb_gatepair/ota_cmfb_gatepair.pex.spice` (run `study/pexfull/tt_27C_1.8V/20261217T180851Z`, 403.9 s CPU): every figure within its bound.

| figure | reduced | full | difference | bound | verdict |
|---|---|---|---|---|---|
| gain_db | 69.51 | 69.4 | 0.111 | 0.2 | ok |
| pm_deg | 71.4 | 71.45 | 0.0479 | 1 | ok |
| vocm_pos_V | 0.6467 | 0.6447 | 0.00199 | 0.003 | ok |
| vocm_neg_V | 0.6468 | 0.6448 | 0.00204 | 0.003 | ok |
| vocm_V | 0.6467 | 0.6447 | 0.00199 | 0.003 | ok |
| idd0_uA | 251.2 | 250.8 | 0.152 % | 1 % | ok |
| idd_pos_uA | 249.6 | 249.1 | 0.179 % | 1 % | ok |
| idd_neg_uA | 249.6 | 249.1 | 0.179 % | 1 % | ok |
| idd_uA | 251.2 | 250.8 | 0.152 % | 1 % | ok |

## How the benches converged and what they cost

Each operating point of the extracted view starts from the schematic's solution at the same condition and servo point (`.nodeset` of every extracted node, mapped by net name); ngspice's fallbacks (dynamic, true or spice3 gmin stepping, source stepping) are counted from its own notes. The schematic's operating points start from nothing and are listed as information. CPU seconds are each ngspice process's own, from the kernel.

- schematic: 45 conditions, 5.954 s CPU per condition on average (greatest 8.329 s); Monte Carlo 40 samples in 70.91 s CPU; operating points that needed a fallback: 53:
  - ss_m40C_1.62V: dynamic_gmin x2
  - ss_m40C_1.8V: dynamic_gmin x24
  - ss_m40C_1.98V: dynamic_gmin x24
  - ss_27C_1.62V: dynamic_gmin x24
  - ss_27C_1.8V: dynamic_gmin x24
  - ss_27C_1.98V: dynamic_gmin x24
  - ss_125C_1.62V: dynamic_gmin x24
  - ss_125C_1.8V: dynamic_gmin x24
  - ss_125C_1.98V: dynamic_gmin x24
  - ff_m40C_1.62V: dynamic_gmin x2
  - ff_m40C_1.8V: dynamic_gmin x24
  - ff_m40C_1.98V: dynamic_gmin x24
  - ff_27C_1.62V: dynamic_gmin x24
  - ff_27C_1.8V: dynamic_gmin x24
  - ff_27C_1.98V: dynamic_gmin x24
  - ff_125C_1.62V: dynamic_gmin x24
  - ff_125C_1.8V: dynamic_gmin x24
  - ff_125C_1.98V: dynamic_gmin x24
  - sf_m40C_1.62V: dynamic_gmin x2
  - sf_m40C_1.8V: dynamic_gmin x24
  - sf_m40C_1.98V: dynamic_gmin x24
  - sf_27C_1.62V: dynamic_gmin x24
  - sf_27C_1.8V: dynamic_gmin x24
  - sf_27C_1.98V: dynamic_gmin x24
  - sf_125C_1.62V: dynamic_gmin x24
  - sf_125C_1.8V: dynamic_gmin x24
  - sf_125C_1.98V: dynamic_gmin x24
  - fs_m40C_1.62V: dynamic_gmin x2
  - fs_m40C_1.8V: dynamic_gmin x8
  - fs_m40C_1.98V: dynamic_gmin x24, true_gmin x21
  - fs_27C_1.62V: dynamic_gmin x24
  - fs_27C_1.8V: dynamic_gmin x24
  - fs_27C_1.98V: dynamic_gmin x24
  - fs_125C_1.62V: dynamic_gmin x24
  - fs_125C_1.8V: dynamic_gmin x24
  - fs_125C_1.98V: dynamic_gmin x24
  - tt_m40C_1.62V: dynamic_gmin x2
  - tt_m40C_1.8V: dynamic_gmin x24
  - tt_m40C_1.98V: dynamic_gmin x24
  - tt_27C_1.62V: dynamic_gmin x24
  - tt_27C_1.8V: dynamic_gmin x24
  - tt_27C_1.98V: dynamic_gmin x24
  - tt_125C_1.62V: dynamic_gmin x24
  - tt_125C_1.8V: dynamic_gmin x24
  - tt_125C_1.98V: dynamic_gmin x24
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_00_04: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_05_09: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_10_14: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_15_19: dynamic_gmin x80, true_gmin x1, source_stepping x1
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_20_24: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_25_29: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_30_34: dynamic_gmin x80
  - build/ota_cmfb_gatepair/bench/sch/tt_mm_27C_1.8V_mc_35_39: dynamic_gmin x80
- extracted (R+C): 45 conditions, 19.96 s CPU per condition on average (greatest 22.95 s); Monte Carlo 40 samples in 216.2 s CPU; operating points that needed a fallback: 0.
- extracted over schematic, CPU per condition: 3.35 (the project's budget: at most 4; information, not a gate: gates count runs and steps, never seconds)

## Schematic

![ota_cmfb_gatepair: the xschem drawing](ota_cmfb_gatepair-schematic.png)

Drawn in xschem (`xschem/ota_cmfb_gatepair.sch`), sized from `design/sizing.yaml` by instance name. Device pins joined by wires: 68; joined only through net labels: 46, on the nets CMR, IBIAS, OUTN, VBN2, VBP1, VBP2, VDD, VSS (the ports, the bias rails and the inter-block nets the sizing table allows; every other connection is a wire).

## Output common mode

![ota_cmfb_gatepair: output common mode, against Vod at every condition of the set](ota_cmfb_gatepair-vocm.png)

![ota_cmfb_gatepair: output common mode, Monte Carlo histogram of its error](ota_cmfb_gatepair-mc.png)


## Input pair

The input pair is nfet_01v8, at an input common mode of 1.0 V set by the bench. The project's gm/ID sweep (`make sweep`: 27 C, L = 1 um, |VDS| = 0.9 V, build/gmid/) gives pfet_01v8 a |Vth| of 0.98 to 1.07 V over the five corner sections against 0.56 to 0.62 V for nfet_01v8. A pmos pair needs VICM <= VDD - |VGS| - VDS(tail): with |VGS| near 1.1 V, about 0.15 V for its tail source and VDD = 1.62 V, its input common mode would have to stay below about 0.35 V, and lower at -40 C where thresholds rise (by about 0.9 mV/K, an estimate not swept here). The nmos pair at 1.0 V leaves its tail sink 1.0 V - VGS, a few hundred mV, and the folded pmos cascodes carry the outputs to the 0.9 V common mode.

## Rows

These rows were measured on the bare OTA with 1 pF on each output (and the bench's ideal sources and servo), not in the form the specification binds them to: each variant as an SC integrator (Requirements item 2). The integrator is not built yet; the list of unmet figures holds the rows in integrator form as not built.

| row | kind | limit | sch | pex | status |
|---|---|---|---|---|---|
| differential DC gain (Vod = 0) | binding | >= 55 dB | met: worst 66.27 at ff_125C_1.62V, margin +11.27 | met: worst 65.94 at ff_125C_1.62V, margin +10.94 | met |
| phase margin (1 pF load) | binding | >= 60 deg | met: worst 76.68 at sf_m40C_1.62V, margin +16.68 | met: worst 70.95 at sf_m40C_1.8V, margin +10.95 | met |
| output common mode (\|Vod\| = 0.8 V, over corners and a 40-run fixed-seed Monte Carlo) | binding | 0.9 +- 0.04 V | unmet: worst 0.5478 at fs_m40C_1.62V, margin -0.3122 | unmet: worst 0.5512 at fs_m40C_1.62V, margin -0.3088 | unmet |
| OTA plus CMFB current (all bias and CMFB branches, from VDD) | binding | <= 400 uA | met: worst 260.1 at ss_125C_1.98V, margin +139.9 | met: worst 260.7 at ss_125C_1.98V, margin +139.3 | met |
| CMRR | stretch | >= 70 dB | unmet: worst 67.8 at tt_mm_27C_1.8V_mc28, margin -2.2 | unmet: worst 67.83 at tt_mm_27C_1.8V_mc38, margin -2.166 | unmet |
| PSRR (1 kHz) | stretch | >= 60 dB | unmet: worst unreached at tt_mm_27C_1.8V_mc02, margin n/a | met: worst 91.56 at tt_mm_27C_1.8V_mc19, margin +31.56 | unmet |
| area (layout bounding box) | stretch | <= 0.02 mm2 | layout met: 0.005305 mm2 (GDS 0.005324 mm2), margin +0.0147 | (one layout) | met |

### differential DC gain (dB), limit >= 55 dB

Judged figure per condition: the worst of gain_db.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 68.94 pass | 68.27 pass |
| ss_m40C_1.8V | 70.37 pass | 69.75 pass |
| ss_m40C_1.98V | 71.2 pass | 70.62 pass |
| ss_27C_1.62V | 68.65 pass | 68.14 pass |
| ss_27C_1.8V | 70.15 pass | 69.66 pass |
| ss_27C_1.98V | 71.1 pass | 70.63 pass |
| ss_125C_1.62V | 66.7 pass | 66.27 pass |
| ss_125C_1.8V | 68.58 pass | 68.16 pass |
| ss_125C_1.98V | 69.74 pass | 69.34 pass |
| ff_m40C_1.62V | 68.4 pass | 67.98 pass |
| ff_m40C_1.8V | 69.77 pass | 69.38 pass |
| ff_m40C_1.98V | 70.71 pass | 70.33 pass |
| ff_27C_1.62V | 68.17 pass | 67.82 pass |
| ff_27C_1.8V | 69.67 pass | 69.34 pass |
| ff_27C_1.98V | 70.68 pass | 70.37 pass |
| ff_125C_1.62V | 66.27 pass | 65.94 pass |
| ff_125C_1.8V | 68.21 pass | 67.92 pass |
| ff_125C_1.98V | 69.43 pass | 69.15 pass |
| sf_m40C_1.62V | 68.52 pass | 68.15 pass |
| sf_m40C_1.8V | 70.07 pass | 69.76 pass |
| sf_m40C_1.98V | 71.03 pass | 70.73 pass |
| sf_27C_1.62V | 68.31 pass | 68.02 pass |
| sf_27C_1.8V | 69.88 pass | 69.62 pass |
| sf_27C_1.98V | 70.9 pass | 70.65 pass |
| sf_125C_1.62V | 66.36 pass | 66.09 pass |
| sf_125C_1.8V | 68.32 pass | 68.09 pass |
| sf_125C_1.98V | 69.54 pass | 69.32 pass |
| fs_m40C_1.62V | 68.81 pass | 68.09 pass |
| fs_m40C_1.8V | 70.11 pass | 69.41 pass |
| fs_m40C_1.98V | 71.01 pass | 70.33 pass |
| fs_27C_1.62V | 68.54 pass | 67.96 pass |
| fs_27C_1.8V | 69.97 pass | 69.41 pass |
| fs_27C_1.98V | 70.94 pass | 70.39 pass |
| fs_125C_1.62V | 66.64 pass | 66.15 pass |
| fs_125C_1.8V | 68.48 pass | 68.01 pass |
| fs_125C_1.98V | 69.65 pass | 69.18 pass |
| tt_m40C_1.62V | 68.69 pass | 68.15 pass |
| tt_m40C_1.8V | 70.09 pass | 69.59 pass |
| tt_m40C_1.98V | 71.02 pass | 70.53 pass |
| tt_27C_1.62V | 68.42 pass | 67.99 pass |
| tt_27C_1.8V | 69.92 pass | 69.51 pass |
| tt_27C_1.98V | 70.92 pass | 70.53 pass |
| tt_125C_1.62V | 66.49 pass | 66.11 pass |
| tt_125C_1.8V | 68.4 pass | 68.05 pass |
| tt_125C_1.98V | 69.6 pass | 69.25 pass |

- schematic: met; worst condition ff_125C_1.62V (gain_db) = 66.27 dB, margin +11.27 dB, run `study/sch/ff_125C_1.62V/20261217T180851Z`
- extracted (R+C): met; worst condition ff_125C_1.62V (gain_db) = 65.94 dB, margin +10.94 dB, run `study/pex/ff_125C_1.62V/20261217T180851Z`

### phase margin (deg), limit >= 60 deg

Judged figure per condition: the worst of pm_deg.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 76.76 pass | 71.21 pass |
| ss_m40C_1.8V | 76.8 pass | 71.2 pass |
| ss_m40C_1.98V | 76.84 pass | 71.22 pass |
| ss_27C_1.62V | 77.15 pass | 71.4 pass |
| ss_27C_1.8V | 77.18 pass | 71.39 pass |
| ss_27C_1.98V | 77.21 pass | 71.4 pass |
| ss_125C_1.62V | 77.81 pass | 71.96 pass |
| ss_125C_1.8V | 77.82 pass | 71.95 pass |
| ss_125C_1.98V | 77.84 pass | 71.95 pass |
| ff_m40C_1.62V | 77.03 pass | 71.25 pass |
| ff_m40C_1.8V | 77.07 pass | 71.27 pass |
| ff_m40C_1.98V | 77.11 pass | 71.29 pass |
| ff_27C_1.62V | 77.43 pass | 71.45 pass |
| ff_27C_1.8V | 77.46 pass | 71.46 pass |
| ff_27C_1.98V | 77.49 pass | 71.47 pass |
| ff_125C_1.62V | 78.13 pass | 72.06 pass |
| ff_125C_1.8V | 78.14 pass | 72.05 pass |
| ff_125C_1.98V | 78.16 pass | 72.06 pass |
| sf_m40C_1.62V | 76.68 pass | 70.97 pass |
| sf_m40C_1.8V | 76.71 pass | 70.95 pass |
| sf_m40C_1.98V | 76.75 pass | 70.97 pass |
| sf_27C_1.62V | 77.06 pass | 71.14 pass |
| sf_27C_1.8V | 77.09 pass | 71.13 pass |
| sf_27C_1.98V | 77.11 pass | 71.14 pass |
| sf_125C_1.62V | 77.73 pass | 71.72 pass |
| sf_125C_1.8V | 77.74 pass | 71.7 pass |
| sf_125C_1.98V | 77.76 pass | 71.7 pass |
| fs_m40C_1.62V | 77.12 pass | 71.52 pass |
| fs_m40C_1.8V | 77.16 pass | 71.53 pass |
| fs_m40C_1.98V | 77.2 pass | 71.56 pass |
| fs_27C_1.62V | 77.52 pass | 71.71 pass |
| fs_27C_1.8V | 77.55 pass | 71.72 pass |
| fs_27C_1.98V | 77.58 pass | 71.74 pass |
| fs_125C_1.62V | 78.2 pass | 72.3 pass |
| fs_125C_1.8V | 78.22 pass | 72.29 pass |
| fs_125C_1.98V | 78.24 pass | 72.3 pass |
| tt_m40C_1.62V | 76.87 pass | 71.21 pass |
| tt_m40C_1.8V | 76.91 pass | 71.21 pass |
| tt_m40C_1.98V | 76.95 pass | 71.23 pass |
| tt_27C_1.62V | 77.27 pass | 71.4 pass |
| tt_27C_1.8V | 77.3 pass | 71.4 pass |
| tt_27C_1.98V | 77.33 pass | 71.42 pass |
| tt_125C_1.62V | 77.95 pass | 71.99 pass |
| tt_125C_1.8V | 77.96 pass | 71.98 pass |
| tt_125C_1.98V | 77.99 pass | 71.98 pass |

- schematic: met; worst condition sf_m40C_1.62V (pm_deg) = 76.68 deg, margin +16.68 deg, run `study/sch/sf_m40C_1.62V/20261217T180851Z`
- extracted (R+C): met; worst condition sf_m40C_1.8V (pm_deg) = 70.95 deg, margin +10.95 deg, run `study/pex/sf_m40C_1.8V/20261217T180851Z`

### output common mode (V), limit 0.9 +- 0.04 V

Judged figure per condition: the worst of vocm_pos_V, vocm_neg_V.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 0.5627 fail | 0.5658 fail |
| ss_m40C_1.8V | 0.5663 fail | 0.5693 fail |
| ss_m40C_1.98V | 0.5687 fail | 0.5718 fail |
| ss_27C_1.62V | 0.6049 fail | 0.6079 fail |
| ss_27C_1.8V | 0.6078 fail | 0.6107 fail |
| ss_27C_1.98V | 0.6101 fail | 0.613 fail |
| ss_125C_1.62V | 0.6459 fail | 0.649 fail |
| ss_125C_1.8V | 0.6483 fail | 0.6514 fail |
| ss_125C_1.98V | 0.6503 fail | 0.6535 fail |
| ff_m40C_1.62V | 0.6194 fail | 0.631 fail |
| ff_m40C_1.8V | 0.621 fail | 0.6327 fail |
| ff_m40C_1.98V | 0.6225 fail | 0.6344 fail |
| ff_27C_1.62V | 0.6715 fail | 0.6854 fail |
| ff_27C_1.8V | 0.6732 fail | 0.6874 fail |
| ff_27C_1.98V | 0.6751 fail | 0.6897 fail |
| ff_125C_1.62V | 0.7241 fail | 0.7396 fail |
| ff_125C_1.8V | 0.7265 fail | 0.7426 fail |
| ff_125C_1.98V | 0.7288 fail | 0.7456 fail |
| sf_m40C_1.62V | 0.6359 fail | 0.6503 fail |
| sf_m40C_1.8V | 0.6352 fail | 0.6484 fail |
| sf_m40C_1.98V | 0.6367 fail | 0.6501 fail |
| sf_27C_1.62V | 0.6895 fail | 0.7069 fail |
| sf_27C_1.8V | 0.6888 fail | 0.7053 fail |
| sf_27C_1.98V | 0.6908 fail | 0.7078 fail |
| sf_125C_1.62V | 0.7392 fail | 0.7569 fail |
| sf_125C_1.8V | 0.7406 fail | 0.7587 fail |
| sf_125C_1.98V | 0.7431 fail | 0.762 fail |
| fs_m40C_1.62V | 0.5478 fail | 0.5512 fail |
| fs_m40C_1.8V | 0.5509 fail | 0.5541 fail |
| fs_m40C_1.98V | 0.5531 fail | 0.5563 fail |
| fs_27C_1.62V | 0.5912 fail | 0.5943 fail |
| fs_27C_1.8V | 0.5937 fail | 0.5968 fail |
| fs_27C_1.98V | 0.5958 fail | 0.5988 fail |
| fs_125C_1.62V | 0.634 fail | 0.6373 fail |
| fs_125C_1.8V | 0.6362 fail | 0.6395 fail |
| fs_125C_1.98V | 0.6381 fail | 0.6413 fail |
| tt_m40C_1.62V | 0.5925 fail | 0.5988 fail |
| tt_m40C_1.8V | 0.595 fail | 0.6013 fail |
| tt_m40C_1.98V | 0.5968 fail | 0.6032 fail |
| tt_27C_1.62V | 0.6378 fail | 0.6445 fail |
| tt_27C_1.8V | 0.64 fail | 0.6467 fail |
| tt_27C_1.98V | 0.6419 fail | 0.6487 fail |
| tt_125C_1.62V | 0.6825 fail | 0.6896 fail |
| tt_125C_1.8V | 0.6847 fail | 0.6918 fail |
| tt_125C_1.98V | 0.6867 fail | 0.6939 fail |
| tt_mm_27C_1.8V_mc00 | 0.6362 fail | 0.6184 fail |
| tt_mm_27C_1.8V_mc01 | 0.6362 fail | 0.6415 fail |
| tt_mm_27C_1.8V_mc02 | 0.6263 fail | 0.6521 fail |
| tt_mm_27C_1.8V_mc03 | 0.6372 fail | 0.6482 fail |
| tt_mm_27C_1.8V_mc04 | 0.6686 fail | 0.6316 fail |
| tt_mm_27C_1.8V_mc05 | 0.6252 fail | 0.6344 fail |
| tt_mm_27C_1.8V_mc06 | 0.6214 fail | 0.6196 fail |
| tt_mm_27C_1.8V_mc07 | 0.6336 fail | 0.6748 fail |
| tt_mm_27C_1.8V_mc08 | 0.6619 fail | 0.6584 fail |
| tt_mm_27C_1.8V_mc09 | 0.6352 fail | 0.6566 fail |
| tt_mm_27C_1.8V_mc10 | 0.66 fail | 0.6517 fail |
| tt_mm_27C_1.8V_mc11 | 0.6433 fail | 0.6399 fail |
| tt_mm_27C_1.8V_mc12 | 0.6165 fail | 0.6554 fail |
| tt_mm_27C_1.8V_mc13 | 0.6434 fail | 0.6751 fail |
| tt_mm_27C_1.8V_mc14 | 0.6711 fail | 0.6373 fail |
| tt_mm_27C_1.8V_mc15 | 0.6401 fail | 0.6483 fail |
| tt_mm_27C_1.8V_mc16 | 0.6525 fail | 0.7109 fail |
| tt_mm_27C_1.8V_mc17 | 0.6469 fail | 0.6622 fail |
| tt_mm_27C_1.8V_mc18 | 0.6474 fail | 0.6284 fail |
| tt_mm_27C_1.8V_mc19 | 0.6447 fail | 0.6535 fail |
| tt_mm_27C_1.8V_mc20 | 0.6319 fail | 0.6535 fail |
| tt_mm_27C_1.8V_mc21 | 0.6168 fail | 0.6366 fail |
| tt_mm_27C_1.8V_mc22 | 0.6583 fail | 0.6525 fail |
| tt_mm_27C_1.8V_mc23 | 0.6355 fail | 0.6262 fail |
| tt_mm_27C_1.8V_mc24 | 0.6517 fail | 0.619 fail |
| tt_mm_27C_1.8V_mc25 | 0.6441 fail | 0.6444 fail |
| tt_mm_27C_1.8V_mc26 | 0.6324 fail | 0.6419 fail |
| tt_mm_27C_1.8V_mc27 | 0.6434 fail | 0.6486 fail |
| tt_mm_27C_1.8V_mc28 | 0.6415 fail | 0.6312 fail |
| tt_mm_27C_1.8V_mc29 | 0.6685 fail | 0.6499 fail |
| tt_mm_27C_1.8V_mc30 | 0.6203 fail | 0.6451 fail |
| tt_mm_27C_1.8V_mc31 | 0.6534 fail | 0.6462 fail |
| tt_mm_27C_1.8V_mc32 | 0.6475 fail | 0.6667 fail |
| tt_mm_27C_1.8V_mc33 | 0.6506 fail | 0.6564 fail |
| tt_mm_27C_1.8V_mc34 | 0.6696 fail | 0.6382 fail |
| tt_mm_27C_1.8V_mc35 | 0.6448 fail | 0.6387 fail |
| tt_mm_27C_1.8V_mc36 | 0.6329 fail | 0.6554 fail |
| tt_mm_27C_1.8V_mc37 | 0.634 fail | 0.6442 fail |
| tt_mm_27C_1.8V_mc38 | 0.641 fail | 0.6368 fail |
| tt_mm_27C_1.8V_mc39 | 0.64 fail | 0.6155 fail |

- schematic: unmet; worst condition fs_m40C_1.62V (vocm_pos_V) = 0.5478 V, margin -0.3122 V, run `study/sch/fs_m40C_1.62V/20261217T180851Z`
- extracted (R+C): unmet; worst condition fs_m40C_1.62V (vocm_pos_V) = 0.5512 V, margin -0.3088 V, run `study/pex/fs_m40C_1.62V/20261217T180851Z`

### OTA plus CMFB current (uA), limit <= 400 uA

Judged figure per condition: the worst of idd0_uA, idd_pos_uA, idd_neg_uA.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 248.6 pass | 249.3 pass |
| ss_m40C_1.8V | 250.2 pass | 250.9 pass |
| ss_m40C_1.98V | 251.2 pass | 252 pass |
| ss_27C_1.62V | 251.6 pass | 252.3 pass |
| ss_27C_1.8V | 252.8 pass | 253.5 pass |
| ss_27C_1.98V | 253.6 pass | 254.4 pass |
| ss_125C_1.62V | 258.4 pass | 259 pass |
| ss_125C_1.8V | 259.4 pass | 260 pass |
| ss_125C_1.98V | 260.1 pass | 260.7 pass |
| ff_m40C_1.62V | 245.7 pass | 244.5 pass |
| ff_m40C_1.8V | 247 pass | 245.8 pass |
| ff_m40C_1.98V | 247.9 pass | 246.7 pass |
| ff_27C_1.62V | 248.3 pass | 247.3 pass |
| ff_27C_1.8V | 249.3 pass | 248.3 pass |
| ff_27C_1.98V | 250.1 pass | 249.1 pass |
| ff_125C_1.62V | 255.4 pass | 254.5 pass |
| ff_125C_1.8V | 256.2 pass | 255.3 pass |
| ff_125C_1.98V | 256.9 pass | 256 pass |
| sf_m40C_1.62V | 246.7 pass | 244.6 pass |
| sf_m40C_1.8V | 248.2 pass | 246.2 pass |
| sf_m40C_1.98V | 249.2 pass | 247.1 pass |
| sf_27C_1.62V | 249.7 pass | 247.9 pass |
| sf_27C_1.8V | 250.9 pass | 249.1 pass |
| sf_27C_1.98V | 251.7 pass | 249.9 pass |
| sf_125C_1.62V | 257.2 pass | 255.6 pass |
| sf_125C_1.8V | 258.1 pass | 256.5 pass |
| sf_125C_1.98V | 258.8 pass | 257.3 pass |
| fs_m40C_1.62V | 246.5 pass | 248 pass |
| fs_m40C_1.8V | 247.9 pass | 249.4 pass |
| fs_m40C_1.98V | 248.9 pass | 250.5 pass |
| fs_27C_1.62V | 249.4 pass | 250.9 pass |
| fs_27C_1.8V | 250.5 pass | 252 pass |
| fs_27C_1.98V | 251.4 pass | 252.9 pass |
| fs_125C_1.62V | 256.1 pass | 257.3 pass |
| fs_125C_1.8V | 257 pass | 258.2 pass |
| fs_125C_1.98V | 257.7 pass | 259 pass |
| tt_m40C_1.62V | 247.6 pass | 247.4 pass |
| tt_m40C_1.8V | 248.9 pass | 248.8 pass |
| tt_m40C_1.98V | 249.9 pass | 249.8 pass |
| tt_27C_1.62V | 250.2 pass | 250.1 pass |
| tt_27C_1.8V | 251.3 pass | 251.2 pass |
| tt_27C_1.98V | 252.1 pass | 252 pass |
| tt_125C_1.62V | 257.1 pass | 257 pass |
| tt_125C_1.8V | 258 pass | 257.9 pass |
| tt_125C_1.98V | 258.7 pass | 258.6 pass |

- schematic: met; worst condition ss_125C_1.98V (idd0_uA) = 260.1 uA, margin +139.9 uA, run `study/sch/ss_125C_1.98V/20261217T180851Z`
- extracted (R+C): met; worst condition ss_125C_1.98V (idd0_uA) = 260.7 uA, margin +139.3 uA, run `study/pex/ss_125C_1.98V/20261217T180851Z`

### CMRR (dB), limit >= 70 dB (stretch: gates nothing)

CMRR is the differential gain over the gain from the input common mode to the differential output, at 1 Hz (AC at Vod = 0, a DC servo holding the operating point); PSRR is the differential gain over the gain from VDD to the differential output at the specification's 1 kHz. Both are finite only through asymmetry, so these rows are judged on the Monte Carlo samples (mismatch); the PVT conditions are printed as information: in the schematic the circuit is symmetric there and the CM- or VDD-to-differential gain lies below the bench's resolution (input-referred 1e-7, i.e. above 140 dB), which is written as 'null' with that note, never as a number; in the extracted view the layout's parasitic asymmetry alone sets them. Each figure is held against an independent one in dB (3 dB) and in sign: the DC servo holding Vod = 0 while the input common mode, or VDD, steps by +-20 mV (input-referred: CMRR = dVicm / dVid, PSRR = dVDD / dVid); PSRR at 1 kHz is also held against the same AC curve at 1 Hz, which checks that the dominant pole lies far enough above 1 kHz for the DC and 1 kHz figures to agree. The VDD to output common-mode gain at 1 kHz is printed as information (checked against the same VDD step's change of the output common mode). VCM and IBIAS come from ideal bench sources that do not move with VDD, so PSRR here is the OTA's own, without its references'. Stretch rows are measured and printed; they gate nothing.

Judged per Monte Carlo sample (samples: sch 40, pex 40; the worst of a short Monte Carlo is no yield figure); the PVT conditions below the samples are information.

| condition | schematic | extracted |
|---|---|---|
| tt_mm_27C_1.8V_mc00 | 80.17 pass | 71.7 pass |
| tt_mm_27C_1.8V_mc01 | 90.77 pass | 87.94 pass |
| tt_mm_27C_1.8V_mc02 | 74.93 pass | 68.96 fail |
| tt_mm_27C_1.8V_mc03 | 82.86 pass | 99.8 pass |
| tt_mm_27C_1.8V_mc04 | 81.09 pass | 85.91 pass |
| tt_mm_27C_1.8V_mc05 | 83.91 pass | 77.37 pass |
| tt_mm_27C_1.8V_mc06 | 79.49 pass | 73.37 pass |
| tt_mm_27C_1.8V_mc07 | 74.07 pass | 76.24 pass |
| tt_mm_27C_1.8V_mc08 | 78.1 pass | 84.04 pass |
| tt_mm_27C_1.8V_mc09 | 119.3 pass | 92.09 pass |
| tt_mm_27C_1.8V_mc10 | 76.18 pass | 78.31 pass |
| tt_mm_27C_1.8V_mc11 | 73.73 pass | 79.35 pass |
| tt_mm_27C_1.8V_mc12 | 79.73 pass | 75.93 pass |
| tt_mm_27C_1.8V_mc13 | 83.8 pass | 77.14 pass |
| tt_mm_27C_1.8V_mc14 | 92.39 pass | 79.5 pass |
| tt_mm_27C_1.8V_mc15 | 71.28 pass | 81.58 pass |
| tt_mm_27C_1.8V_mc16 | 97.48 pass | 77.26 pass |
| tt_mm_27C_1.8V_mc17 | 76.37 pass | 88.1 pass |
| tt_mm_27C_1.8V_mc18 | 81.61 pass | 71.75 pass |
| tt_mm_27C_1.8V_mc19 | 76.28 pass | 88.1 pass |
| tt_mm_27C_1.8V_mc20 | 85.43 pass | 88.19 pass |
| tt_mm_27C_1.8V_mc21 | 81.33 pass | 97.59 pass |
| tt_mm_27C_1.8V_mc22 | 77.69 pass | 71.82 pass |
| tt_mm_27C_1.8V_mc23 | 81.59 pass | 73.04 pass |
| tt_mm_27C_1.8V_mc24 | 74.4 pass | 79.14 pass |
| tt_mm_27C_1.8V_mc25 | 92.08 pass | 71.62 pass |
| tt_mm_27C_1.8V_mc26 | 80.8 pass | 76.49 pass |
| tt_mm_27C_1.8V_mc27 | 78.4 pass | 75.19 pass |
| tt_mm_27C_1.8V_mc28 | 67.8 fail | 77.98 pass |
| tt_mm_27C_1.8V_mc29 | 78.23 pass | 88.59 pass |
| tt_mm_27C_1.8V_mc30 | 84.61 pass | 77.47 pass |
| tt_mm_27C_1.8V_mc31 | 98.39 pass | 78.56 pass |
| tt_mm_27C_1.8V_mc32 | 125.3 pass | 70.87 pass |
| tt_mm_27C_1.8V_mc33 | 96.9 pass | 82.04 pass |
| tt_mm_27C_1.8V_mc34 | 76.21 pass | 86.87 pass |
| tt_mm_27C_1.8V_mc35 | 73.87 pass | 84.69 pass |
| tt_mm_27C_1.8V_mc36 | 75.87 pass | 76.94 pass |
| tt_mm_27C_1.8V_mc37 | 67.86 fail | 69.4 fail |
| tt_mm_27C_1.8V_mc38 | 79.05 pass | 67.83 fail |
| tt_mm_27C_1.8V_mc39 | 79.35 pass | 98.47 pass |
| ss_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 104.1 |
| ss_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 104.1 |
| ss_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 104 |
| ss_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106 |
| ss_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 105.9 |
| ss_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 105.9 |
| ss_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.2 |
| ss_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107 |
| ss_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.9 |
| ff_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 105 |
| ff_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 104.9 |
| ff_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 104.8 |
| ff_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.6 |
| ff_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.5 |
| ff_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.4 |
| ff_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.6 |
| ff_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.5 |
| ff_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.3 |
| sf_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 105.1 |
| sf_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 105 |
| sf_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 105 |
| sf_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.8 |
| sf_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.7 |
| sf_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.6 |
| sf_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.8 |
| sf_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.6 |
| sf_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.5 |
| fs_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 103.8 |
| fs_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 103.8 |
| fs_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 103.7 |
| fs_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 105.8 |
| fs_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 105.7 |
| fs_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 105.6 |
| fs_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.9 |
| fs_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.7 |
| fs_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.6 |
| tt_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 104.6 |
| tt_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 104.5 |
| tt_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 104.4 |
| tt_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.4 |
| tt_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.3 |
| tt_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.2 |
| tt_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.4 |
| tt_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.3 |
| tt_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.2 |

- schematic: unmet; worst condition tt_mm_27C_1.8V_mc28 (cmrr_db) = 67.8 dB, margin -2.2 dB, run `study/sch/tt_mm_27C_1.8V_mc/20261217T180851Z`
- extracted (R+C): unmet; worst condition tt_mm_27C_1.8V_mc38 (cmrr_db) = 67.83 dB, margin -2.166 dB, run `study/pex/tt_mm_27C_1.8V_mc/20261217T180851Z`

### PSRR (dB), limit >= 60 dB (stretch: gates nothing)

CMRR is the differential gain over the gain from the input common mode to the differential output, at 1 Hz (AC at Vod = 0, a DC servo holding the operating point); PSRR is the differential gain over the gain from VDD to the differential output at the specification's 1 kHz. Both are finite only through asymmetry, so these rows are judged on the Monte Carlo samples (mismatch); the PVT conditions are printed as information: in the schematic the circuit is symmetric there and the CM- or VDD-to-differential gain lies below the bench's resolution (input-referred 1e-7, i.e. above 140 dB), which is written as 'null' with that note, never as a number; in the extracted view the layout's parasitic asymmetry alone sets them. Each figure is held against an independent one in dB (3 dB) and in sign: the DC servo holding Vod = 0 while the input common mode, or VDD, steps by +-20 mV (input-referred: CMRR = dVicm / dVid, PSRR = dVDD / dVid); PSRR at 1 kHz is also held against the same AC curve at 1 Hz, which checks that the dominant pole lies far enough above 1 kHz for the DC and 1 kHz figures to agree. The VDD to output common-mode gain at 1 kHz is printed as information (checked against the same VDD step's change of the output common mode). VCM and IBIAS come from ideal bench sources that do not move with VDD, so PSRR here is the OTA's own, without its references'. Stretch rows are measured and printed; they gate nothing.

Judged per Monte Carlo sample (samples: sch 40, pex 40; the worst of a short Monte Carlo is no yield figure); the PVT conditions below the samples are information.

| condition | schematic | extracted |
|---|---|---|
| tt_mm_27C_1.8V_mc00 | 91.74 pass | 98.76 pass |
| tt_mm_27C_1.8V_mc01 | 93.59 pass | 92.43 pass |
| tt_mm_27C_1.8V_mc02 | unreached fail (psrr_db: no figure: the VDD-to-differential gain is below the bench's resolution (1e-07 input-referred, i.e. a rejection above 140 dB); without mismatch the circuit is symmetric (schematic) or nearly so (extracted) here, and the figure is not resolved) | 99.23 pass |
| tt_mm_27C_1.8V_mc03 | 105.3 pass | 99.62 pass |
| tt_mm_27C_1.8V_mc04 | 110.9 pass | 93.05 pass |
| tt_mm_27C_1.8V_mc05 | 93.29 pass | 105 pass |
| tt_mm_27C_1.8V_mc06 | 101.6 pass | 111.1 pass |
| tt_mm_27C_1.8V_mc07 | 111.2 pass | 113.7 pass |
| tt_mm_27C_1.8V_mc08 | 101.3 pass | 124.7 pass |
| tt_mm_27C_1.8V_mc09 | 90.3 pass | 94.06 pass |
| tt_mm_27C_1.8V_mc10 | 96.6 pass | 97.25 pass |
| tt_mm_27C_1.8V_mc11 | 123.9 pass | 95.05 pass |
| tt_mm_27C_1.8V_mc12 | 93.96 pass | 109.6 pass |
| tt_mm_27C_1.8V_mc13 | 99.74 pass | 93.13 pass |
| tt_mm_27C_1.8V_mc14 | 91.57 pass | 106.5 pass |
| tt_mm_27C_1.8V_mc15 | 93.7 pass | 101.5 pass |
| tt_mm_27C_1.8V_mc16 | 109.9 pass | 94.78 pass |
| tt_mm_27C_1.8V_mc17 | 112 pass | 92.97 pass |
| tt_mm_27C_1.8V_mc18 | 105.4 pass | 103.2 pass |
| tt_mm_27C_1.8V_mc19 | 92.16 pass | 91.56 pass |
| tt_mm_27C_1.8V_mc20 | 113.1 pass | 112.2 pass |
| tt_mm_27C_1.8V_mc21 | 94.7 pass | 99.07 pass |
| tt_mm_27C_1.8V_mc22 | 91.3 pass | 99.04 pass |
| tt_mm_27C_1.8V_mc23 | 112.2 pass | 92.36 pass |
| tt_mm_27C_1.8V_mc24 | 104.8 pass | 103.6 pass |
| tt_mm_27C_1.8V_mc25 | 98.95 pass | 102 pass |
| tt_mm_27C_1.8V_mc26 | 113.3 pass | 98.16 pass |
| tt_mm_27C_1.8V_mc27 | 106.6 pass | 109.1 pass |
| tt_mm_27C_1.8V_mc28 | 93.66 pass | 102.1 pass |
| tt_mm_27C_1.8V_mc29 | 111.9 pass | 100.8 pass |
| tt_mm_27C_1.8V_mc30 | 102.4 pass | 102.9 pass |
| tt_mm_27C_1.8V_mc31 | 97.03 pass | 95.27 pass |
| tt_mm_27C_1.8V_mc32 | 104.8 pass | 110.2 pass |
| tt_mm_27C_1.8V_mc33 | 115.5 pass | 95.69 pass |
| tt_mm_27C_1.8V_mc34 | 101.7 pass | 96.7 pass |
| tt_mm_27C_1.8V_mc35 | 114.4 pass | 95.14 pass |
| tt_mm_27C_1.8V_mc36 | 102 pass | 98.79 pass |
| tt_mm_27C_1.8V_mc37 | 90.07 pass | 103.8 pass |
| tt_mm_27C_1.8V_mc38 | 96.29 pass | 92.17 pass |
| tt_mm_27C_1.8V_mc39 | 130.2 pass | 98.49 pass |
| ss_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 115.8 |
| ss_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 122.7 |
| ss_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 125.2 |
| ss_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 121.1 |
| ss_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 126.4 |
| ss_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 128.6 |
| ss_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 125.8 |
| ss_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129.6 |
| ss_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 131.4 |
| ff_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 119.3 |
| ff_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 124.1 |
| ff_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 126.1 |
| ff_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 123.6 |
| ff_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127.4 |
| ff_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129.2 |
| ff_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127.3 |
| ff_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 130.2 |
| ff_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 131.6 |
| sf_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 114.3 |
| sf_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 123.4 |
| sf_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 126 |
| sf_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 120.5 |
| sf_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 126.8 |
| sf_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129.1 |
| sf_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 125.7 |
| sf_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 130 |
| sf_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 131.8 |
| fs_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 119.1 |
| fs_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 123.2 |
| fs_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 125.1 |
| fs_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 123.3 |
| fs_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 126.7 |
| fs_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 128.4 |
| fs_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127 |
| fs_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129.7 |
| fs_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 131.2 |
| tt_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 117.8 |
| tt_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 123.5 |
| tt_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 125.8 |
| tt_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 122.5 |
| tt_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127 |
| tt_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129 |
| tt_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 126.7 |
| tt_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 130 |
| tt_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 131.6 |

- schematic: unmet; worst condition tt_mm_27C_1.8V_mc02 (psrr_db) = unreached dB, margin n/a, run `study/sch/tt_mm_27C_1.8V_mc/20261217T180851Z`
- extracted (R+C): met; worst condition tt_mm_27C_1.8V_mc19 (psrr_db) = 91.56 dB, margin +31.56 dB, run `study/pex/tt_mm_27C_1.8V_mc/20261217T180851Z`

### area (mm2), limit <= 0.02 mm2 (stretch: gates nothing)

The area is the bounding box of the layout drawn by Magic, as the layout step records it, held against the bounding box of the GDS's top cell read with KLayout; the two must agree within 1 %, or the row is not run. A missing or garbled layout record (or one without the GDS's box and top cell) makes the row not run, with the reason.

- layout record `build/ota_cmfb_gatepair/ota_cmfb_gatepair.layout.json`, GDS `build/ota_cmfb_gatepair/ota_cmfb_gatepair.gds`
- Magic bounding box [0.0, 0.0, 54.89, 96.64] um: 0.005305 mm2; KLayout top cell ota_cmfb_gatepair bounding box [0.0, -0.125, 55.015, 96.64] um: 0.005324 mm2; 0.356 % apart (tolerance 1 %)
- met: 0.005305 mm2 (GDS 0.005324 mm2), margin +0.0147

## Project checks (not rows of the specification; they gate CI)

- output common mode at Vod = 0 (project check of the CMFB loop; not a row of the specification), window 0.9 +- 0.04 V: met
  - schematic: worst fs_m40C_1.62V = 0.8664 V, margin +0.006419 V, run `study/sch/fs_m40C_1.62V/20261217T180851Z`
  - extracted (R+C): worst fs_m40C_1.62V = 0.8685 V, margin +0.008457 V, run `study/pex/fs_m40C_1.62V/20261217T180851Z`

## Rows of other cells (not built here)

- settling of a 0.5 V differential step to 0.1% (binding, <= 45 ns) for int_cmfb_divider, int_cmfb_gatepair, int_cmfb_bulk: not built
- modulator SNDR (binding, >= 72 dB) for mod_cmfb_divider, mod_cmfb_gatepair, mod_cmfb_bulk: not built
- temperature sensor inaccuracy (stretch, no value given) for tsense_dvgs: not built
