# The specification's table, as data. Every value here is the specification's own
# (see "the specification", Requirements items 1 to 6, and Acceptance); tests/test_spec.py
# parses the specification's text and fails if any value, side or unit here differs.
# Nothing here is eased: a row's limit is the specification's, never the project's.
#
# Condition names: corner sections of the combined sky130 model library. The kit's
# `sf` section measures nfet fast / pfet slow and `fs` the reverse (opposite to its
# header comment): capshare names a skew corner by section name and measured behaviour.

system:
  clock_MHz: 8.192
  band_kHz: 8
  osr: 512
  supply_nominal_V: 1.8

stimulus:
  cvc_sine_fF: 42                    # the CV-C is driven with a 42 fF sine
  cvc_range_fF: 60                   # on a 60 fF range
  cvc_bin_near_Hz: 869               # at the coherent bin nearest 869 Hz
  capshare_mismatch_pct: 3           # capacitor sharing vs 3% input-capacitor mismatch

conditions:
  corners: [ss, ff, sf, fs, tt]
  corner_behaviour:
    tt: typical nfet, typical pfet
    ss: slow nfet, slow pfet
    ff: fast nfet, fast pfet
    sf: fast nfet, slow pfet (measured; the section's header comment says the reverse)
    fs: slow nfet, fast pfet (measured; the section's header comment says the reverse)
  temperatures_C: [-40, 27, 125]     # -40 and 125 C are the specification's; 27 C is the typical point
  supplies_V: [1.62, 1.8, 1.98]      # 1.62 to 1.98 V is the specification's; 1.8 V is the nominal
  nominal: {corner: tt, temp_C: 27, vdd_V: 1.8}
  monte_carlo:
    runs: 40                          # the specification's 40-run fixed-seed Monte Carlo
    seed: 8192
    section: tt_mm                    # mismatch section of the combined library
    temp_C: 27
    vdd_V: 1.8

ci:
  # CI runs: typical plus at least two extreme corners, and a short fixed-seed Monte Carlo.
  conditions:
    - {corner: tt, temp_C: 27, vdd_V: 1.8}
    - {corner: ss, temp_C: -40, vdd_V: 1.62}
    - {corner: ff, temp_C: 125, vdd_V: 1.98}
  monte_carlo: {runs: 4, seed: 8192, section: tt_mm, temp_C: 27, vdd_V: 1.8}

# Rows. limit: {min: X} (figure >= X), {max: X} (figure <= X), or
# {centre: C, halfwidth: H} (|figure - C| <= H). kind: binding or stretch.
# applies_to: the cells that carry the row. figure: the key the benches report.
rows:
  - id: gain
    kind: binding
    title: differential DC gain
    at: Vod = 0
    limit: {min: 55}
    unit: dB
    figure: gain_db
    applies_to: [ota_cmfb_divider, ota_cmfb_gatepair, ota_cmfb_bulk]
  - id: phase_margin
    kind: binding
    title: phase margin
    at: 1 pF load
    load_pF: 1
    limit: {min: 60}
    unit: deg
    figure: pm_deg
    applies_to: [ota_cmfb_divider, ota_cmfb_gatepair, ota_cmfb_bulk]
  - id: settling
    kind: binding
    title: settling of a 0.5 V differential step to 0.1%
    at: 0.5 V differential step, to 0.1%
    step_V: 0.5
    accuracy_pct: 0.1
    limit: {max: 45}
    unit: ns
    figure: settling_ns
    applies_to: [int_cmfb_divider, int_cmfb_gatepair, int_cmfb_bulk]
  - id: output_cm
    kind: binding
    title: output common mode
    at: "|Vod| = 0.8 V, over corners and a 40-run fixed-seed Monte Carlo"
    vod_V: 0.8
    limit: {centre: 0.9, halfwidth: 0.040}
    unit: V
    figure: vocm_V
    applies_to: [ota_cmfb_divider, ota_cmfb_gatepair, ota_cmfb_bulk]
  - id: supply_current
    kind: binding
    title: OTA plus CMFB current
    at: all bias and CMFB branches, from VDD
    limit: {max: 400}
    unit: uA
    figure: idd_uA
    applies_to: [ota_cmfb_divider, ota_cmfb_gatepair, ota_cmfb_bulk]
  - id: sndr
    kind: binding
    title: modulator SNDR
    at: in 8 kHz
    band_kHz: 8
    limit: {min: 72}
    unit: dB
    figure: sndr_db
    applies_to: [mod_cmfb_divider, mod_cmfb_gatepair, mod_cmfb_bulk]
  - id: cmrr
    kind: stretch
    title: CMRR
    at: ""
    limit: {min: 70}
    unit: dB
    figure: cmrr_db
    applies_to: [ota_cmfb_divider, ota_cmfb_gatepair, ota_cmfb_bulk]
  - id: psrr
    kind: stretch
    title: PSRR
    at: 1 kHz
    freq_kHz: 1
    limit: {min: 60}
    unit: dB
    figure: psrr_db
    applies_to: [ota_cmfb_divider, ota_cmfb_gatepair, ota_cmfb_bulk]
  - id: area
    kind: stretch
    title: area
    at: layout bounding box
    limit: {max: 0.02}
    unit: mm2
    figure: area_mm2
    applies_to: [ota_cmfb_divider, ota_cmfb_gatepair, ota_cmfb_bulk]
  - id: temp_inaccuracy
    kind: stretch
    title: temperature sensor inaccuracy
    at: after one-point trim (next release)
    limit: null          # the specification names the row but gives no value: measured and printed only
    unit: C
    figure: temp_error_C
    applies_to: [tsense_dvgs]

# Every cell the specification names. built: whether capshare has it yet.
cells:
  ota_cmfb_divider: {title: "folded-cascode OTA, CMFB (a): resistive divider with source-follower buffers and error amplifier", item: 1, built: true}
  ota_cmfb_gatepair: {title: "folded-cascode OTA, CMFB (b): two gate-driven differential pairs", item: 1, built: true}
  # ota_cmfb_bulk runs through every step, and its study set ran on both views in the study
  # of 2026-12-18 (run 20261218T005524Z), but one of its 50 extracted runs failed a bench
  # check there (tt 125 C 1.98 V: the PSRR by the DC servo, solved at ngspice's default
  # tolerances, 102.1 dB of the other sign against 95.8 dB by AC), so that study wrote no
  # datasheet for it: not built until a study of it completes (the servo's operating points
  # are now solved to tighter tolerances; a study of the cell alone was started on that).
  ota_cmfb_bulk: {title: "folded-cascode OTA, CMFB (c): bulk-driven pfet_01v8 pairs in their own n-wells, weak inversion", item: 1, built: false}
  int_cmfb_divider: {title: "SC integrator on OTA variant (a)", item: 2, built: false}
  int_cmfb_gatepair: {title: "SC integrator on OTA variant (b)", item: 2, built: false}
  int_cmfb_bulk: {title: "SC integrator on OTA variant (c)", item: 2, built: false}
  cvc_mod_traditional: {title: "charge-to-voltage converter and first-order modulator input stage, traditional, on cap_mim_m3_1", item: 3, built: false}
  cvc_mod_capshare: {title: "charge-to-voltage converter and first-order modulator input stage, capacitor-sharing, on cap_mim_m3_1", item: 3, built: false}
  mod_cmfb_divider: {title: "first-order modulator on OTA variant (a), numpy behavioural loop fed by post-extraction figures", item: 2, built: false}
  mod_cmfb_gatepair: {title: "first-order modulator on OTA variant (b), numpy behavioural loop fed by post-extraction figures", item: 2, built: false}
  mod_cmfb_bulk: {title: "first-order modulator on OTA variant (c), numpy behavioural loop fed by post-extraction figures", item: 2, built: false}
  tsense_dvgs: {title: "MOS-only subthreshold delta-VGS temperature sensor with one-point trim (next release)", item: 6, built: false}

# Benches the specification asks for. built: whether capshare has it yet.
benches:
  ota_dc_gain: {what: differential DC gain at Vod = 0, row: gain, built: true}
  ota_phase_margin: {what: phase margin with 1 pF load, row: phase_margin, built: true}
  ota_output_cm: {what: "output common mode at |Vod| = 0.8 V, both signs, over corners and Monte Carlo", row: output_cm, built: true}
  ota_supply_current: {what: OTA plus CMFB current, row: supply_current, built: true}
  ota_cmrr: {what: CMRR, row: cmrr, built: true}
  ota_psrr: {what: PSRR at 1 kHz, row: psrr, built: true}
  ota_bulk_junction_current: {what: "bulk junction current of the bulk-driven CMFB (variant c)", row: null, built: false}
  int_settling: {what: settling of a 0.5 V differential step to 0.1%, row: settling, built: false}
  mod_sndr_behavioural: {what: "numpy behavioural modulator fed by post-extraction capacitor ratios, gain and settling; CV-C driven with 42 fF sine on a 60 fF range at the coherent bin nearest 869 Hz", row: sndr, built: false}
  mod_bitstream_dc: {what: "short transistor-level run: the bitstream mean follows a DC input", row: null, built: false}
  noise_trnoise: {what: "kT/C and OTA noise through trnoise sources sized from .noise on a static case", row: null, built: false}
  comparison_gain_rule: {what: "recompute A > OSR/pi (about 45 dB) and the first-order SNRmax formula (gates nothing)", row: null, built: false}
  comparison_capshare_immunity: {what: "capacitor sharing immune to 3% input-capacitor mismatch and input common-mode offset (gates nothing)", row: null, built: false}

# Planted faults the specification lists (Acceptance), plus those the issue adds.
# gate: what must catch it; project_gates: those of `gate` that the project adds to the
# specification's; expect_terms: per gate, the terms of its verdict that must fail (netgen's
# own, not only the project's port-order comparison). built: whether capshare plants it yet.
faults:
  cascode_l_cut: {what: the cascode L cut to 0.15 um, gate: [gain], source: specification, built: true}
  cmfb_sense_short: {what: a CMFB sense net shorted to one output, gate: [output_cm, lvs, gain], project_gates: [gain], source: specification, built: true}
  # The specification's gates are the common-mode row and LVS. While the common-mode row is
  # unmet on the unpatched design it cannot judge this fault (the list of unmet figures says
  # NOT JUDGEABLE); the gain row is the project's own addition: the short loads OUTP with
  # the sense diode, which the gain row sees.
  int_cap_opened: {what: an integrating capacitor opened in the layout, gate: [lvs], source: specification, built: false}
  mim_spacing_cut: {what: a MiM spacing cut, gate: [drc], source: specification, built: false}
  shield_removed: {what: a shield removed, gate: [layout_check], source: specification, built: false}
  worst_selector_best: {what: the worst-corner selector returning the best corner, gate: [judge_tests], source: specification, built: true}
  lvs_w_past_tolerance: {what: one device's W just past the setup's tolerance, gate: [lvs], source: specification, built: true, expect_terms: {lvs: [properties]}}
  lvs_l_past_tolerance: {what: one device's L just past the setup's tolerance, gate: [lvs], source: specification, built: true, expect_terms: {lvs: [properties]}}
  lvs_w_below_tolerance: {what: one device's W just past the setup's tolerance on the narrow side, gate: [lvs], source: issue, built: true, expect_terms: {lvs: [properties]}}
  lvs_l_below_tolerance: {what: one device's L just past the setup's tolerance on the short side, gate: [lvs], source: issue, built: true, expect_terms: {lvs: [properties]}}
  lvs_ports_swapped: {what: two ports swapped in the subcircuit line, gate: [lvs], source: specification, built: true, expect_terms: {lvs: [final_result]}}
  metal_spacing_cut: {what: a metal spacing cut in the layout, gate: [drc_magic, drc_klayout], source: issue, built: true}
  drawing_wires_to_labels: {what: one stack's wires replaced by net labels in the schematic drawing, gate: [drawing], source: issue, built: true}
  guard_ring_removed: {what: a guard ring removed, gate: [layout_check], source: issue, built: true}
  # Faults of one design's own element: `cells` names the designs that have it (every other
  # fault above is the fixed list every design gets).
  sense_well_to_vdd: {what: "a bulk-driven sense device's well tied to VDD instead of its output in the layout", gate: [lvs], source: issue, built: true, cells: [ota_cmfb_bulk]}
  # issue 10: the layout's resistor must fail LVS; the same change in the drawing, the common-mode row
  divider_r_length_doubled: {what: "one divider resistor's length doubled", gate: [lvs, output_cm], source: issue, built: true, cells: [ota_cmfb_divider]}
