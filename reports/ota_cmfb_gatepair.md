# ota_cmfb_gatepair: datasheet

folded-cascode OTA, CMFB (b): two gate-driven differential pairs.

Written by `python -m capshare judge` from the bench results; each figure is held against the specification's row (the specification, Requirements item 2). A view without results is shown as not run and fails the row.

## Runs

- schematic (sch): set `study`, invocation 20261217T090344Z, DUT netlist `/work/study_clone/p/build/ota_cmfb_gatepair/ota_cmfb_gatepair.spice` (sha256 6050f581831cd0ac...); Monte Carlo run `study/sch/tt_mm_27C_1.8V_mc/20261217T090344Z`
- extracted (R+C) (pex): set `study`, invocation 20261217T090521Z, DUT netlist `/work/study_clone/p/build/ota_cmfb_gatepair/ota_cmfb_gatepair.pex.spice` (sha256 a1ff1f3d54120331...); Monte Carlo run `study/pex/tt_mm_27C_1.8V_mc/20261217T101446Z`. Monte Carlo rerun at 20261217T101446Z with the deck that frees each sample's circuit; conditions from 20261217T090521Z

## Input pair

The input pair is nfet_01v8, at an input common mode of 1.0 V set by the bench. The project's gm/ID sweep (`make sweep`: 27 C, L = 1 um, |VDS| = 0.9 V, build/gmid/) gives pfet_01v8 a |Vth| of 0.98 to 1.07 V over the five corner sections against 0.56 to 0.62 V for nfet_01v8. A pmos pair needs VICM <= VDD - |VGS| - VDS(tail): with |VGS| near 1.1 V, about 0.15 V for its tail source and VDD = 1.62 V, its input common mode would have to stay below about 0.35 V, and lower at -40 C where thresholds rise (by about 0.9 mV/K, an estimate not swept here). The nmos pair at 1.0 V leaves its tail sink 1.0 V - VGS, a few hundred mV, and the folded pmos cascodes carry the outputs to the 0.9 V common mode.

## Rows

| row | kind | limit | sch | pex | status |
|---|---|---|---|---|---|
| differential DC gain (Vod = 0) | binding | >= 55 dB | met: worst 66.27 at ff_125C_1.62V, margin +11.27 | met: worst 65.86 at ff_125C_1.62V, margin +10.86 | met |
| phase margin (1 pF load) | binding | >= 60 deg | met: worst 76.68 at sf_m40C_1.62V, margin +16.68 | met: worst 71 at sf_m40C_1.8V, margin +11 | met |
| output common mode (\|Vod\| = 0.8 V, over corners and a 40-run fixed-seed Monte Carlo) | binding | 0.9 +- 0.04 V | unmet: worst 0.5478 at fs_m40C_1.62V, margin -0.3122 | unmet: worst 0.5492 at fs_m40C_1.62V, margin -0.3108 | unmet |
| OTA plus CMFB current (all bias and CMFB branches, from VDD) | binding | <= 400 uA | met: worst 260.1 at ss_125C_1.98V, margin +139.9 | met: worst 260.3 at ss_125C_1.98V, margin +139.7 | met |
| CMRR | stretch | >= 70 dB | unmet: worst 67.63 at tt_mm_27C_1.8V_mc14, margin -2.367 | unmet: worst 67.05 at tt_mm_27C_1.8V_mc35, margin -2.946 | unmet |
| PSRR (1 kHz) | stretch | >= 60 dB | met: worst 87.94 at tt_mm_27C_1.8V_mc17, margin +27.94 | met: worst 87.4 at tt_mm_27C_1.8V_mc31, margin +27.4 | met |
| area (layout bounding box) | stretch | <= 0.02 mm2 | layout met: 0.005305 mm2 (GDS 0.005324 mm2), margin +0.0147 | (one layout) | met |

### differential DC gain (dB), limit >= 55 dB

Judged figure per condition: the worst of gain_db.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 68.94 pass | 68.09 pass |
| ss_m40C_1.8V | 70.37 pass | 69.6 pass |
| ss_m40C_1.98V | 71.2 pass | 70.48 pass |
| ss_27C_1.62V | 68.65 pass | 68.01 pass |
| ss_27C_1.8V | 70.15 pass | 69.54 pass |
| ss_27C_1.98V | 71.1 pass | 70.52 pass |
| ss_125C_1.62V | 66.7 pass | 66.17 pass |
| ss_125C_1.8V | 68.58 pass | 68.07 pass |
| ss_125C_1.98V | 69.74 pass | 69.25 pass |
| ff_m40C_1.62V | 68.4 pass | 67.83 pass |
| ff_m40C_1.8V | 69.77 pass | 69.24 pass |
| ff_m40C_1.98V | 70.71 pass | 70.2 pass |
| ff_27C_1.62V | 68.17 pass | 67.7 pass |
| ff_27C_1.8V | 69.67 pass | 69.24 pass |
| ff_27C_1.98V | 70.68 pass | 70.27 pass |
| ff_125C_1.62V | 66.27 pass | 65.86 pass |
| ff_125C_1.8V | 68.21 pass | 67.83 pass |
| ff_125C_1.98V | 69.43 pass | 69.07 pass |
| sf_m40C_1.62V | 68.52 pass | 67.97 pass |
| sf_m40C_1.8V | 70.07 pass | 69.61 pass |
| sf_m40C_1.98V | 71.03 pass | 70.6 pass |
| sf_27C_1.62V | 68.31 pass | 67.89 pass |
| sf_27C_1.8V | 69.88 pass | 69.51 pass |
| sf_27C_1.98V | 70.9 pass | 70.55 pass |
| sf_125C_1.62V | 66.36 pass | 65.99 pass |
| sf_125C_1.8V | 68.32 pass | 68 pass |
| sf_125C_1.98V | 69.54 pass | 69.23 pass |
| fs_m40C_1.62V | 68.81 pass | 67.93 pass |
| fs_m40C_1.8V | 70.11 pass | 69.27 pass |
| fs_m40C_1.98V | 71.01 pass | 70.2 pass |
| fs_27C_1.62V | 68.54 pass | 67.84 pass |
| fs_27C_1.8V | 69.97 pass | 69.3 pass |
| fs_27C_1.98V | 70.94 pass | 70.29 pass |
| fs_125C_1.62V | 66.64 pass | 66.06 pass |
| fs_125C_1.8V | 68.48 pass | 67.92 pass |
| fs_125C_1.98V | 69.65 pass | 69.1 pass |
| tt_m40C_1.62V | 68.69 pass | 67.98 pass |
| tt_m40C_1.8V | 70.09 pass | 69.44 pass |
| tt_m40C_1.98V | 71.02 pass | 70.4 pass |
| tt_27C_1.62V | 68.42 pass | 67.87 pass |
| tt_27C_1.8V | 69.92 pass | 69.4 pass |
| tt_27C_1.98V | 70.92 pass | 70.42 pass |
| tt_125C_1.62V | 66.49 pass | 66.01 pass |
| tt_125C_1.8V | 68.4 pass | 67.96 pass |
| tt_125C_1.98V | 69.6 pass | 69.17 pass |

- schematic: met; worst condition ff_125C_1.62V (gain_db) = 66.27 dB, margin +11.27 dB, run `study/sch/ff_125C_1.62V/20261217T090344Z`
- extracted (R+C): met; worst condition ff_125C_1.62V (gain_db) = 65.86 dB, margin +10.86 dB, run `study/pex/ff_125C_1.62V/20261217T090521Z`

### phase margin (deg), limit >= 60 deg

Judged figure per condition: the worst of pm_deg.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 76.76 pass | 71.27 pass |
| ss_m40C_1.8V | 76.8 pass | 71.26 pass |
| ss_m40C_1.98V | 76.84 pass | 71.27 pass |
| ss_27C_1.62V | 77.15 pass | 71.45 pass |
| ss_27C_1.8V | 77.18 pass | 71.44 pass |
| ss_27C_1.98V | 77.21 pass | 71.45 pass |
| ss_125C_1.62V | 77.81 pass | 72 pass |
| ss_125C_1.8V | 77.82 pass | 71.99 pass |
| ss_125C_1.98V | 77.84 pass | 71.99 pass |
| ff_m40C_1.62V | 77.03 pass | 71.31 pass |
| ff_m40C_1.8V | 77.07 pass | 71.32 pass |
| ff_m40C_1.98V | 77.11 pass | 71.35 pass |
| ff_27C_1.62V | 77.43 pass | 71.5 pass |
| ff_27C_1.8V | 77.46 pass | 71.51 pass |
| ff_27C_1.98V | 77.49 pass | 71.52 pass |
| ff_125C_1.62V | 78.13 pass | 72.1 pass |
| ff_125C_1.8V | 78.14 pass | 72.09 pass |
| ff_125C_1.98V | 78.16 pass | 72.1 pass |
| sf_m40C_1.62V | 76.68 pass | 71.03 pass |
| sf_m40C_1.8V | 76.71 pass | 71 pass |
| sf_m40C_1.98V | 76.75 pass | 71.02 pass |
| sf_27C_1.62V | 77.06 pass | 71.19 pass |
| sf_27C_1.8V | 77.09 pass | 71.18 pass |
| sf_27C_1.98V | 77.11 pass | 71.19 pass |
| sf_125C_1.62V | 77.73 pass | 71.76 pass |
| sf_125C_1.8V | 77.74 pass | 71.74 pass |
| sf_125C_1.98V | 77.76 pass | 71.74 pass |
| fs_m40C_1.62V | 77.12 pass | 71.57 pass |
| fs_m40C_1.8V | 77.16 pass | 71.59 pass |
| fs_m40C_1.98V | 77.2 pass | 71.61 pass |
| fs_27C_1.62V | 77.52 pass | 71.76 pass |
| fs_27C_1.8V | 77.55 pass | 71.77 pass |
| fs_27C_1.98V | 77.58 pass | 71.78 pass |
| fs_125C_1.62V | 78.2 pass | 72.34 pass |
| fs_125C_1.8V | 78.22 pass | 72.34 pass |
| fs_125C_1.98V | 78.24 pass | 72.34 pass |
| tt_m40C_1.62V | 76.87 pass | 71.26 pass |
| tt_m40C_1.8V | 76.91 pass | 71.27 pass |
| tt_m40C_1.98V | 76.95 pass | 71.29 pass |
| tt_27C_1.62V | 77.27 pass | 71.45 pass |
| tt_27C_1.8V | 77.3 pass | 71.45 pass |
| tt_27C_1.98V | 77.33 pass | 71.46 pass |
| tt_125C_1.62V | 77.95 pass | 72.03 pass |
| tt_125C_1.8V | 77.96 pass | 72.02 pass |
| tt_125C_1.98V | 77.99 pass | 72.02 pass |

- schematic: met; worst condition sf_m40C_1.62V (pm_deg) = 76.68 deg, margin +16.68 deg, run `study/sch/sf_m40C_1.62V/20261217T090344Z`
- extracted (R+C): met; worst condition sf_m40C_1.8V (pm_deg) = 71 deg, margin +11 deg, run `study/pex/sf_m40C_1.8V/20261217T090521Z`

### output common mode (V), limit 0.9 +- 0.04 V

Judged figure per condition: the worst of vocm_pos_V, vocm_neg_V.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 0.5627 fail | 0.5639 fail |
| ss_m40C_1.8V | 0.5663 fail | 0.5675 fail |
| ss_m40C_1.98V | 0.5687 fail | 0.57 fail |
| ss_27C_1.62V | 0.6049 fail | 0.606 fail |
| ss_27C_1.8V | 0.6078 fail | 0.6088 fail |
| ss_27C_1.98V | 0.6101 fail | 0.6111 fail |
| ss_125C_1.62V | 0.6459 fail | 0.647 fail |
| ss_125C_1.8V | 0.6483 fail | 0.6494 fail |
| ss_125C_1.98V | 0.6503 fail | 0.6515 fail |
| ff_m40C_1.62V | 0.6194 fail | 0.6293 fail |
| ff_m40C_1.8V | 0.621 fail | 0.6311 fail |
| ff_m40C_1.98V | 0.6225 fail | 0.6328 fail |
| ff_27C_1.62V | 0.6715 fail | 0.6831 fail |
| ff_27C_1.8V | 0.6732 fail | 0.685 fail |
| ff_27C_1.98V | 0.6751 fail | 0.6873 fail |
| ff_125C_1.62V | 0.7241 fail | 0.7366 fail |
| ff_125C_1.8V | 0.7265 fail | 0.7395 fail |
| ff_125C_1.98V | 0.7288 fail | 0.7423 fail |
| sf_m40C_1.62V | 0.6359 fail | 0.6485 fail |
| sf_m40C_1.8V | 0.6352 fail | 0.6467 fail |
| sf_m40C_1.98V | 0.6367 fail | 0.6485 fail |
| sf_27C_1.62V | 0.6895 fail | 0.7043 fail |
| sf_27C_1.8V | 0.6888 fail | 0.7028 fail |
| sf_27C_1.98V | 0.6908 fail | 0.7053 fail |
| sf_125C_1.62V | 0.7392 fail | 0.7537 fail |
| sf_125C_1.8V | 0.7406 fail | 0.7554 fail |
| sf_125C_1.98V | 0.7431 fail | 0.7586 fail |
| fs_m40C_1.62V | 0.5478 fail | 0.5492 fail |
| fs_m40C_1.8V | 0.5509 fail | 0.5522 fail |
| fs_m40C_1.98V | 0.5531 fail | 0.5544 fail |
| fs_27C_1.62V | 0.5912 fail | 0.5923 fail |
| fs_27C_1.8V | 0.5937 fail | 0.5949 fail |
| fs_27C_1.98V | 0.5958 fail | 0.5969 fail |
| fs_125C_1.62V | 0.634 fail | 0.6353 fail |
| fs_125C_1.8V | 0.6362 fail | 0.6375 fail |
| fs_125C_1.98V | 0.6381 fail | 0.6393 fail |
| tt_m40C_1.62V | 0.5925 fail | 0.597 fail |
| tt_m40C_1.8V | 0.595 fail | 0.5996 fail |
| tt_m40C_1.98V | 0.5968 fail | 0.6015 fail |
| tt_27C_1.62V | 0.6378 fail | 0.6425 fail |
| tt_27C_1.8V | 0.64 fail | 0.6447 fail |
| tt_27C_1.98V | 0.6419 fail | 0.6467 fail |
| tt_125C_1.62V | 0.6825 fail | 0.6873 fail |
| tt_125C_1.8V | 0.6847 fail | 0.6895 fail |
| tt_125C_1.98V | 0.6867 fail | 0.6916 fail |
| tt_mm_27C_1.8V_mc00 | 0.6672 fail | 0.6166 fail |
| tt_mm_27C_1.8V_mc01 | 0.6409 fail | 0.6153 fail |
| tt_mm_27C_1.8V_mc02 | 0.6609 fail | 0.6511 fail |
| tt_mm_27C_1.8V_mc03 | 0.6322 fail | 0.6466 fail |
| tt_mm_27C_1.8V_mc04 | 0.6454 fail | 0.6645 fail |
| tt_mm_27C_1.8V_mc05 | 0.6231 fail | 0.6677 fail |
| tt_mm_27C_1.8V_mc06 | 0.66 fail | 0.6391 fail |
| tt_mm_27C_1.8V_mc07 | 0.6483 fail | 0.651 fail |
| tt_mm_27C_1.8V_mc08 | 0.6555 fail | 0.6232 fail |
| tt_mm_27C_1.8V_mc09 | 0.6194 fail | 0.6451 fail |
| tt_mm_27C_1.8V_mc10 | 0.6421 fail | 0.6312 fail |
| tt_mm_27C_1.8V_mc11 | 0.6313 fail | 0.6547 fail |
| tt_mm_27C_1.8V_mc12 | 0.6545 fail | 0.6415 fail |
| tt_mm_27C_1.8V_mc13 | 0.6349 fail | 0.6427 fail |
| tt_mm_27C_1.8V_mc14 | 0.6302 fail | 0.6527 fail |
| tt_mm_27C_1.8V_mc15 | 0.6577 fail | 0.6464 fail |
| tt_mm_27C_1.8V_mc16 | 0.6667 fail | 0.6244 fail |
| tt_mm_27C_1.8V_mc17 | 0.6421 fail | 0.6462 fail |
| tt_mm_27C_1.8V_mc18 | 0.6349 fail | 0.658 fail |
| tt_mm_27C_1.8V_mc19 | 0.6331 fail | 0.6414 fail |
| tt_mm_27C_1.8V_mc20 | 0.6349 fail | 0.6625 fail |
| tt_mm_27C_1.8V_mc21 | 0.6162 fail | 0.6488 fail |
| tt_mm_27C_1.8V_mc22 | 0.6333 fail | 0.6567 fail |
| tt_mm_27C_1.8V_mc23 | 0.6362 fail | 0.6711 fail |
| tt_mm_27C_1.8V_mc24 | 0.6798 fail | 0.6558 fail |
| tt_mm_27C_1.8V_mc25 | 0.635 fail | 0.6164 fail |
| tt_mm_27C_1.8V_mc26 | 0.6173 fail | 0.6532 fail |
| tt_mm_27C_1.8V_mc27 | 0.6503 fail | 0.6636 fail |
| tt_mm_27C_1.8V_mc28 | 0.635 fail | 0.6333 fail |
| tt_mm_27C_1.8V_mc29 | 0.6423 fail | 0.6617 fail |
| tt_mm_27C_1.8V_mc30 | 0.6314 fail | 0.6458 fail |
| tt_mm_27C_1.8V_mc31 | 0.6237 fail | 0.6309 fail |
| tt_mm_27C_1.8V_mc32 | 0.6341 fail | 0.652 fail |
| tt_mm_27C_1.8V_mc33 | 0.6602 fail | 0.6798 fail |
| tt_mm_27C_1.8V_mc34 | 0.6415 fail | 0.6648 fail |
| tt_mm_27C_1.8V_mc35 | 0.6443 fail | 0.6271 fail |
| tt_mm_27C_1.8V_mc36 | 0.642 fail | 0.6502 fail |
| tt_mm_27C_1.8V_mc37 | 0.6317 fail | 0.6749 fail |
| tt_mm_27C_1.8V_mc38 | 0.657 fail | 0.6331 fail |
| tt_mm_27C_1.8V_mc39 | 0.6464 fail | 0.6266 fail |

- schematic: unmet; worst condition fs_m40C_1.62V (vocm_pos_V) = 0.5478 V, margin -0.3122 V, run `study/sch/fs_m40C_1.62V/20261217T090344Z`
- extracted (R+C): unmet; worst condition fs_m40C_1.62V (vocm_pos_V) = 0.5492 V, margin -0.3108 V, run `study/pex/fs_m40C_1.62V/20261217T090521Z`

### OTA plus CMFB current (uA), limit <= 400 uA

Judged figure per condition: the worst of idd0_uA, idd_pos_uA, idd_neg_uA.

| condition | schematic | extracted |
|---|---|---|
| ss_m40C_1.62V | 248.6 pass | 248.7 pass |
| ss_m40C_1.8V | 250.2 pass | 250.3 pass |
| ss_m40C_1.98V | 251.2 pass | 251.4 pass |
| ss_27C_1.62V | 251.6 pass | 251.8 pass |
| ss_27C_1.8V | 252.8 pass | 253 pass |
| ss_27C_1.98V | 253.6 pass | 253.9 pass |
| ss_125C_1.62V | 258.4 pass | 258.6 pass |
| ss_125C_1.8V | 259.4 pass | 259.6 pass |
| ss_125C_1.98V | 260.1 pass | 260.3 pass |
| ff_m40C_1.62V | 245.7 pass | 244.1 pass |
| ff_m40C_1.8V | 247 pass | 245.4 pass |
| ff_m40C_1.98V | 247.9 pass | 246.3 pass |
| ff_27C_1.62V | 248.3 pass | 246.9 pass |
| ff_27C_1.8V | 249.3 pass | 248 pass |
| ff_27C_1.98V | 250.1 pass | 248.8 pass |
| ff_125C_1.62V | 255.4 pass | 254.2 pass |
| ff_125C_1.8V | 256.2 pass | 255 pass |
| ff_125C_1.98V | 256.9 pass | 255.7 pass |
| sf_m40C_1.62V | 246.7 pass | 244.2 pass |
| sf_m40C_1.8V | 248.2 pass | 245.8 pass |
| sf_m40C_1.98V | 249.2 pass | 246.8 pass |
| sf_27C_1.62V | 249.7 pass | 247.6 pass |
| sf_27C_1.8V | 250.9 pass | 248.8 pass |
| sf_27C_1.98V | 251.7 pass | 249.6 pass |
| sf_125C_1.62V | 257.2 pass | 255.3 pass |
| sf_125C_1.8V | 258.1 pass | 256.3 pass |
| sf_125C_1.98V | 258.8 pass | 257 pass |
| fs_m40C_1.62V | 246.5 pass | 247.3 pass |
| fs_m40C_1.8V | 247.9 pass | 248.7 pass |
| fs_m40C_1.98V | 248.9 pass | 249.8 pass |
| fs_27C_1.62V | 249.4 pass | 250.3 pass |
| fs_27C_1.8V | 250.5 pass | 251.5 pass |
| fs_27C_1.98V | 251.4 pass | 252.4 pass |
| fs_125C_1.62V | 256.1 pass | 256.9 pass |
| fs_125C_1.8V | 257 pass | 257.8 pass |
| fs_125C_1.98V | 257.7 pass | 258.6 pass |
| tt_m40C_1.62V | 247.6 pass | 246.9 pass |
| tt_m40C_1.8V | 248.9 pass | 248.3 pass |
| tt_m40C_1.98V | 249.9 pass | 249.3 pass |
| tt_27C_1.62V | 250.2 pass | 249.7 pass |
| tt_27C_1.8V | 251.3 pass | 250.8 pass |
| tt_27C_1.98V | 252.1 pass | 251.6 pass |
| tt_125C_1.62V | 257.1 pass | 256.6 pass |
| tt_125C_1.8V | 258 pass | 257.5 pass |
| tt_125C_1.98V | 258.7 pass | 258.2 pass |

- schematic: met; worst condition ss_125C_1.98V (idd0_uA) = 260.1 uA, margin +139.9 uA, run `study/sch/ss_125C_1.98V/20261217T090344Z`
- extracted (R+C): met; worst condition ss_125C_1.98V (idd0_uA) = 260.3 uA, margin +139.7 uA, run `study/pex/ss_125C_1.98V/20261217T090521Z`

### CMRR (dB), limit >= 70 dB (stretch: gates nothing)

CMRR is the differential gain over the gain from the input common mode to the differential output, at 1 Hz (AC at Vod = 0, a DC servo holding the operating point); PSRR is the differential gain over the gain from VDD to the differential output at the specification's 1 kHz. Both are finite only through asymmetry, so these rows are judged on the Monte Carlo samples (mismatch); the PVT conditions are printed as information: in the schematic the circuit is symmetric there and the CM- or VDD-to-differential gain lies below the bench's resolution (input-referred 1e-7, i.e. above 140 dB), which is written as 'null' with that note, never as a number; in the extracted view the layout's parasitic asymmetry alone sets them. Each figure is held against an independent one in dB (3 dB) and in sign: the DC servo holding Vod = 0 while the input common mode, or VDD, steps by +-20 mV (input-referred: CMRR = dVicm / dVid, PSRR = dVDD / dVid); PSRR at 1 kHz is also held against the same AC curve at 1 Hz, which checks that the dominant pole lies far enough above 1 kHz for the DC and 1 kHz figures to agree. The VDD to output common-mode gain at 1 kHz is printed as information (checked against the same VDD step's change of the output common mode). VCM and IBIAS come from ideal bench sources that do not move with VDD, so PSRR here is the OTA's own, without its references'. Stretch rows are measured and printed; they gate nothing.

Judged per Monte Carlo sample (samples: sch 40, pex 40; the worst of a short Monte Carlo is no yield figure); the PVT conditions below the samples are information.

| condition | schematic | extracted |
|---|---|---|
| tt_mm_27C_1.8V_mc00 | 82.27 pass | 71.32 pass |
| tt_mm_27C_1.8V_mc01 | 79.58 pass | 77 pass |
| tt_mm_27C_1.8V_mc02 | 78.85 pass | 102.4 pass |
| tt_mm_27C_1.8V_mc03 | 88.99 pass | 73.94 pass |
| tt_mm_27C_1.8V_mc04 | 78.13 pass | 68.6 fail |
| tt_mm_27C_1.8V_mc05 | 68.81 fail | 72.6 pass |
| tt_mm_27C_1.8V_mc06 | 72.65 pass | 69.14 fail |
| tt_mm_27C_1.8V_mc07 | 73.39 pass | 73.93 pass |
| tt_mm_27C_1.8V_mc08 | 79.36 pass | 87.86 pass |
| tt_mm_27C_1.8V_mc09 | 79.17 pass | 71.33 pass |
| tt_mm_27C_1.8V_mc10 | 76.71 pass | 98.12 pass |
| tt_mm_27C_1.8V_mc11 | 68.95 fail | 71.54 pass |
| tt_mm_27C_1.8V_mc12 | 75.61 pass | 92.27 pass |
| tt_mm_27C_1.8V_mc13 | 72.08 pass | 83.67 pass |
| tt_mm_27C_1.8V_mc14 | 67.63 fail | 107.3 pass |
| tt_mm_27C_1.8V_mc15 | 68.44 fail | 81.52 pass |
| tt_mm_27C_1.8V_mc16 | 76.75 pass | 69.41 fail |
| tt_mm_27C_1.8V_mc17 | 82.68 pass | 69.42 fail |
| tt_mm_27C_1.8V_mc18 | 74.71 pass | 69.78 fail |
| tt_mm_27C_1.8V_mc19 | 88.88 pass | 71.24 pass |
| tt_mm_27C_1.8V_mc20 | 81.52 pass | 78.3 pass |
| tt_mm_27C_1.8V_mc21 | 82.44 pass | 95.55 pass |
| tt_mm_27C_1.8V_mc22 | 73.21 pass | 72 pass |
| tt_mm_27C_1.8V_mc23 | 67.99 fail | 87.96 pass |
| tt_mm_27C_1.8V_mc24 | 82.26 pass | 108.7 pass |
| tt_mm_27C_1.8V_mc25 | 75.5 pass | 68.59 fail |
| tt_mm_27C_1.8V_mc26 | 110.3 pass | 93.89 pass |
| tt_mm_27C_1.8V_mc27 | 83.31 pass | 69.65 fail |
| tt_mm_27C_1.8V_mc28 | 74.04 pass | 80.79 pass |
| tt_mm_27C_1.8V_mc29 | 88.28 pass | 73.97 pass |
| tt_mm_27C_1.8V_mc30 | 87.49 pass | 96.94 pass |
| tt_mm_27C_1.8V_mc31 | 73.12 pass | 115.4 pass |
| tt_mm_27C_1.8V_mc32 | 70.69 pass | 79.33 pass |
| tt_mm_27C_1.8V_mc33 | 75.19 pass | 79.23 pass |
| tt_mm_27C_1.8V_mc34 | 79.38 pass | 68.22 fail |
| tt_mm_27C_1.8V_mc35 | 85.48 pass | 67.05 fail |
| tt_mm_27C_1.8V_mc36 | 73.93 pass | 77.55 pass |
| tt_mm_27C_1.8V_mc37 | 76.08 pass | 76.78 pass |
| tt_mm_27C_1.8V_mc38 | 79.87 pass | 69.84 fail |
| tt_mm_27C_1.8V_mc39 | 95.81 pass | 75.11 pass |
| ss_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.3 |
| ss_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.4 |
| ss_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 107.4 |
| ss_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 110.8 |
| ss_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 110.7 |
| ss_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 110.7 |
| ss_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.7 |
| ss_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.5 |
| ss_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.4 |
| ff_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 108.9 |
| ff_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 108.8 |
| ff_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 108.8 |
| ff_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.8 |
| ff_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.6 |
| ff_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.5 |
| ff_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 112.2 |
| ff_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.9 |
| ff_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.8 |
| sf_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 109 |
| sf_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 109 |
| sf_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 108.9 |
| sf_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 112 |
| sf_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.8 |
| sf_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.7 |
| sf_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 112.5 |
| sf_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 112.3 |
| sf_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 112.1 |
| fs_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.7 |
| fs_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.8 |
| fs_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 106.8 |
| fs_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 110.3 |
| fs_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 110.2 |
| fs_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 110.2 |
| fs_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.2 |
| fs_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111 |
| fs_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 110.9 |
| tt_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 108.2 |
| tt_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 108.2 |
| tt_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 108.2 |
| tt_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.4 |
| tt_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.3 |
| tt_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.2 |
| tt_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 112 |
| tt_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.8 |
| tt_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 111.7 |

- schematic: unmet; worst condition tt_mm_27C_1.8V_mc14 (cmrr_db) = 67.63 dB, margin -2.367 dB, run `study/sch/tt_mm_27C_1.8V_mc/20261217T090344Z`
- extracted (R+C): unmet; worst condition tt_mm_27C_1.8V_mc35 (cmrr_db) = 67.05 dB, margin -2.946 dB, run `study/pex/tt_mm_27C_1.8V_mc/20261217T101446Z`

### PSRR (dB), limit >= 60 dB (stretch: gates nothing)

CMRR is the differential gain over the gain from the input common mode to the differential output, at 1 Hz (AC at Vod = 0, a DC servo holding the operating point); PSRR is the differential gain over the gain from VDD to the differential output at the specification's 1 kHz. Both are finite only through asymmetry, so these rows are judged on the Monte Carlo samples (mismatch); the PVT conditions are printed as information: in the schematic the circuit is symmetric there and the CM- or VDD-to-differential gain lies below the bench's resolution (input-referred 1e-7, i.e. above 140 dB), which is written as 'null' with that note, never as a number; in the extracted view the layout's parasitic asymmetry alone sets them. Each figure is held against an independent one in dB (3 dB) and in sign: the DC servo holding Vod = 0 while the input common mode, or VDD, steps by +-20 mV (input-referred: CMRR = dVicm / dVid, PSRR = dVDD / dVid); PSRR at 1 kHz is also held against the same AC curve at 1 Hz, which checks that the dominant pole lies far enough above 1 kHz for the DC and 1 kHz figures to agree. The VDD to output common-mode gain at 1 kHz is printed as information (checked against the same VDD step's change of the output common mode). VCM and IBIAS come from ideal bench sources that do not move with VDD, so PSRR here is the OTA's own, without its references'. Stretch rows are measured and printed; they gate nothing.

Judged per Monte Carlo sample (samples: sch 40, pex 40; the worst of a short Monte Carlo is no yield figure); the PVT conditions below the samples are information.

| condition | schematic | extracted |
|---|---|---|
| tt_mm_27C_1.8V_mc00 | 124.1 pass | 97.81 pass |
| tt_mm_27C_1.8V_mc01 | 109.5 pass | 96.91 pass |
| tt_mm_27C_1.8V_mc02 | 98.47 pass | 94 pass |
| tt_mm_27C_1.8V_mc03 | 99.51 pass | 89.63 pass |
| tt_mm_27C_1.8V_mc04 | 95.67 pass | 104 pass |
| tt_mm_27C_1.8V_mc05 | 91.82 pass | 104.2 pass |
| tt_mm_27C_1.8V_mc06 | 104.5 pass | 104.8 pass |
| tt_mm_27C_1.8V_mc07 | 102.8 pass | 122.3 pass |
| tt_mm_27C_1.8V_mc08 | 94.75 pass | 98.39 pass |
| tt_mm_27C_1.8V_mc09 | 114.5 pass | 110.6 pass |
| tt_mm_27C_1.8V_mc10 | 112.3 pass | 97.11 pass |
| tt_mm_27C_1.8V_mc11 | 106.2 pass | 109.6 pass |
| tt_mm_27C_1.8V_mc12 | 112.1 pass | 109.2 pass |
| tt_mm_27C_1.8V_mc13 | 102.6 pass | 108.4 pass |
| tt_mm_27C_1.8V_mc14 | 104.5 pass | 95.49 pass |
| tt_mm_27C_1.8V_mc15 | 97.31 pass | 90.09 pass |
| tt_mm_27C_1.8V_mc16 | 97.66 pass | 107.4 pass |
| tt_mm_27C_1.8V_mc17 | 87.94 pass | 104.5 pass |
| tt_mm_27C_1.8V_mc18 | 105.5 pass | 111.9 pass |
| tt_mm_27C_1.8V_mc19 | 118.6 pass | 97.21 pass |
| tt_mm_27C_1.8V_mc20 | 99.68 pass | 93.94 pass |
| tt_mm_27C_1.8V_mc21 | 91.97 pass | 101.1 pass |
| tt_mm_27C_1.8V_mc22 | 98.44 pass | 125 pass |
| tt_mm_27C_1.8V_mc23 | 104.5 pass | 101.2 pass |
| tt_mm_27C_1.8V_mc24 | 103.4 pass | 99.53 pass |
| tt_mm_27C_1.8V_mc25 | 98.46 pass | 100.2 pass |
| tt_mm_27C_1.8V_mc26 | 94.72 pass | 92.59 pass |
| tt_mm_27C_1.8V_mc27 | 113.8 pass | 91.37 pass |
| tt_mm_27C_1.8V_mc28 | 98.92 pass | 90.93 pass |
| tt_mm_27C_1.8V_mc29 | 105.6 pass | 93.88 pass |
| tt_mm_27C_1.8V_mc30 | 101.2 pass | 95.48 pass |
| tt_mm_27C_1.8V_mc31 | 102.6 pass | 87.4 pass |
| tt_mm_27C_1.8V_mc32 | 102.5 pass | 123.8 pass |
| tt_mm_27C_1.8V_mc33 | 93.19 pass | 91.19 pass |
| tt_mm_27C_1.8V_mc34 | 102.5 pass | 92.67 pass |
| tt_mm_27C_1.8V_mc35 | 99.34 pass | 99.13 pass |
| tt_mm_27C_1.8V_mc36 | 102.7 pass | 105.2 pass |
| tt_mm_27C_1.8V_mc37 | 91.5 pass | 108 pass |
| tt_mm_27C_1.8V_mc38 | 102 pass | 104.8 pass |
| tt_mm_27C_1.8V_mc39 | 118.5 pass | 99.61 pass |
| ss_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 119.1 |
| ss_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 126.7 |
| ss_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 129.5 |
| ss_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127 |
| ss_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134.2 |
| ss_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 137.1 |
| ss_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 138 |
| ss_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ss_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ff_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 127.6 |
| ff_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134.8 |
| ff_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 137.3 |
| ff_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 138.7 |
| ff_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ff_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ff_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ff_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| ff_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 121.6 |
| sf_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134.4 |
| sf_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 138.1 |
| sf_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 132.9 |
| sf_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| sf_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| fs_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 121.4 |
| fs_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 126 |
| fs_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 128.1 |
| fs_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 128.5 |
| fs_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 132.9 |
| fs_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 134.9 |
| fs_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 138.4 |
| fs_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| fs_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_m40C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 123.6 |
| tt_m40C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 131.1 |
| tt_m40C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 133.8 |
| tt_27C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | 132.7 |
| tt_27C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_27C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_125C_1.62V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_125C_1.8V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |
| tt_125C_1.98V (information, no mismatch) | null (below the bench's resolution: no figure without mismatch) | null (below the bench's resolution: no figure without mismatch) |

- schematic: met; worst condition tt_mm_27C_1.8V_mc17 (psrr_db) = 87.94 dB, margin +27.94 dB, run `study/sch/tt_mm_27C_1.8V_mc/20261217T090344Z`
- extracted (R+C): met; worst condition tt_mm_27C_1.8V_mc31 (psrr_db) = 87.4 dB, margin +27.4 dB, run `study/pex/tt_mm_27C_1.8V_mc/20261217T101446Z`

### area (mm2), limit <= 0.02 mm2 (stretch: gates nothing)

The area is the bounding box of the layout drawn by Magic, as the layout step records it, held against the bounding box of the GDS's top cell read with KLayout; the two must agree within 1 %, or the row is not run. A missing or garbled layout record or GDS makes the row not run, with the reason.

- layout record `/work/study_clone/p/build/ota_cmfb_gatepair/ota_cmfb_gatepair.layout.json`, GDS `/work/study_clone/p/build/ota_cmfb_gatepair/ota_cmfb_gatepair.gds`
- Magic bounding box [0.0, 0.0, 54.89, 96.64] um: 0.005305 mm2; KLayout top cell ota_cmfb_gatepair bounding box [0.0, -0.125, 55.015, 96.64] um: 0.005324 mm2; 0.356 % apart (tolerance 1 %)
- met: 0.005305 mm2 (GDS 0.005324 mm2), margin +0.0147

## Project checks (not rows of the specification; they gate CI)

- output common mode at Vod = 0 (project check of the CMFB loop; not a row of the specification), window 0.9 +- 0.04 V: met
  - schematic: worst fs_m40C_1.62V = 0.8664 V, margin +0.006419 V, run `study/sch/fs_m40C_1.62V/20261217T090344Z`
  - extracted (R+C): worst fs_m40C_1.62V = 0.8675 V, margin +0.007503 V, run `study/pex/fs_m40C_1.62V/20261217T090521Z`

## Rows of other cells (not built here)

- settling of a 0.5 V differential step to 0.1% (binding, <= 45 ns) for int_cmfb_divider, int_cmfb_gatepair, int_cmfb_bulk: not built
- modulator SNDR (binding, >= 72 dB) for mod_cmfb_divider, mod_cmfb_gatepair, mod_cmfb_bulk: not built
- temperature sensor inaccuracy (stretch, no value given) for tsense_dvgs: not built
