# ota_cmfb_gatepair: datasheet

folded-cascode OTA, CMFB (b): two gate-driven differential pairs.

Written by `python -m capshare judge` from the bench results; each figure is held against the specification's row (the specification, Requirements item 2). A view without results is shown as not run and fails the row.

## Runs

- schematic (sch): set `ci`, invocation dev5, DUT netlist `/work/main/build/ota_cmfb_gatepair/ota_cmfb_gatepair.spice` (sha256 6b62e71880786569...)
- extracted (R+C) (pex): set `ci`, invocation dev5, DUT netlist `/work/main/build/ota_cmfb_gatepair/ota_cmfb_gatepair.pex.spice` (sha256 50c1659e01259b57...)

## Input pair

The input pair is nfet_01v8. On this kit pfet_01v8 |Vth| is near 1 V (about 0.96 to 1.02 V for L >= 0.5 um at 27 C, and higher at -40 C), so a pmos pair's input common mode would have to sit below VDD - |VGS| - Vdsat(tail), about 0.3 V or less at 1.62 V and -40 C. An nmos pair (Vth about 0.53 to 0.64 V) with its tail sink works at an input common mode of 1.0 V with headroom at every corner, and the folded pmos cascodes carry the output to the 0.9 V common mode.

## Rows

| row | kind | limit | sch | pex | status |
|---|---|---|---|---|---|
| differential DC gain (Vod = 0) | binding | >= 55 dB | met: worst 68.94 at ss_m40C_1.62V, margin +13.94 | met: worst 68.09 at ss_m40C_1.62V, margin +13.09 | met |
| phase margin (1 pF load) | binding | >= 60 deg | met: worst 76.76 at ss_m40C_1.62V, margin +16.76 | met: worst 71.27 at ss_m40C_1.62V, margin +11.27 | met |
| output common mode (\|Vod\| = 0.8 V, over corners and a 40-run fixed-seed Monte Carlo) | binding | 0.9 +- 0.04 V | unmet: worst 0.5627 at ss_m40C_1.62V, margin -0.2973 | unmet: worst 0.5639 at ss_m40C_1.62V, margin -0.2961 | unmet |
| OTA plus CMFB current (all bias and CMFB branches, from VDD) | binding | <= 400 uA | met: worst 256.9 at ff_125C_1.98V, margin +143.1 | met: worst 255.7 at ff_125C_1.98V, margin +144.3 | met |
| CMRR | stretch | >= 70 dB | not built | not built | not built |
| PSRR (1 kHz) | stretch | >= 60 dB | not built | not built | not built |
| area (layout bounding box) | stretch | <= 0.02 mm2 | not built | not built | not built |

### differential DC gain (dB), limit >= 55 dB

Judged figure per condition: the worst of gain_db.

| condition | schematic | extracted |
|---|---|---|
| tt_27C_1.8V | 69.92 pass | 69.4 pass |
| ss_m40C_1.62V | 68.94 pass | 68.09 pass |
| ff_125C_1.98V | 69.43 pass | 69.07 pass |

- schematic: met; worst condition ss_m40C_1.62V (gain_db) = 68.94 dB, margin +13.94 dB, run `ci/sch/ss_m40C_1.62V/dev5`
- extracted (R+C): met; worst condition ss_m40C_1.62V (gain_db) = 68.09 dB, margin +13.09 dB, run `ci/pex/ss_m40C_1.62V/dev5`

### phase margin (deg), limit >= 60 deg

Judged figure per condition: the worst of pm_deg.

| condition | schematic | extracted |
|---|---|---|
| tt_27C_1.8V | 77.3 pass | 71.45 pass |
| ss_m40C_1.62V | 76.76 pass | 71.27 pass |
| ff_125C_1.98V | 78.16 pass | 72.1 pass |

- schematic: met; worst condition ss_m40C_1.62V (pm_deg) = 76.76 deg, margin +16.76 deg, run `ci/sch/ss_m40C_1.62V/dev5`
- extracted (R+C): met; worst condition ss_m40C_1.62V (pm_deg) = 71.27 deg, margin +11.27 deg, run `ci/pex/ss_m40C_1.62V/dev5`

### output common mode (V), limit 0.9 +- 0.04 V

Judged figure per condition: the worst of vocm_pos_V, vocm_neg_V.

| condition | schematic | extracted |
|---|---|---|
| tt_27C_1.8V | 0.64 fail | 0.6447 fail |
| ss_m40C_1.62V | 0.5627 fail | 0.5639 fail |
| ff_125C_1.98V | 0.7288 fail | 0.7423 fail |
| tt_mm_27C_1.8V_mc00 | 0.6672 fail | 0.6166 fail |
| tt_mm_27C_1.8V_mc01 | 0.6409 fail | 0.6153 fail |
| tt_mm_27C_1.8V_mc02 | 0.6609 fail | 0.6511 fail |
| tt_mm_27C_1.8V_mc03 | 0.6322 fail | 0.6466 fail |

- schematic: unmet; worst condition ss_m40C_1.62V (vocm_pos_V) = 0.5627 V, margin -0.2973 V, run `ci/sch/ss_m40C_1.62V/dev5`
- extracted (R+C): unmet; worst condition ss_m40C_1.62V (vocm_pos_V) = 0.5639 V, margin -0.2961 V, run `ci/pex/ss_m40C_1.62V/dev5`

### OTA plus CMFB current (uA), limit <= 400 uA

Judged figure per condition: the worst of idd0_uA, idd_pos_uA, idd_neg_uA.

| condition | schematic | extracted |
|---|---|---|
| tt_27C_1.8V | 251.3 pass | 250.8 pass |
| ss_m40C_1.62V | 248.6 pass | 248.7 pass |
| ff_125C_1.98V | 256.9 pass | 255.7 pass |

- schematic: met; worst condition ff_125C_1.98V (idd0_uA) = 256.9 uA, margin +143.1 uA, run `ci/sch/ff_125C_1.98V/dev5`
- extracted (R+C): met; worst condition ff_125C_1.98V (idd0_uA) = 255.7 uA, margin +144.3 uA, run `ci/pex/ff_125C_1.98V/dev5`

## Rows of this cell not built yet

- CMRR (stretch, >= 70 dB): not built; no bench reports its figure yet.
- PSRR (stretch, >= 60 dB): not built; no bench reports its figure yet.
- area (stretch, <= 0.02 mm2): not built; no bench reports its figure yet.

## Rows of other cells (not built here)

- settling of a 0.5 V differential step to 0.1% (binding, <= 45 ns) for int_cmfb_divider, int_cmfb_gatepair, int_cmfb_bulk: not built
- modulator SNDR (binding, >= 72 dB) for mod_cmfb_divider, mod_cmfb_gatepair, mod_cmfb_bulk: not built
- temperature sensor inaccuracy (stretch, no value given) for tsense_dvgs: not built
