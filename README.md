# capshare

Fully differential switched-capacitor front ends for a capacitive (MEMS) sensor on SKY130
(sky130A) 1.8 V devices: 8.192 MHz clock, 8 kHz band, OSR 512. The specification is kept in
the workplace's shared folder (the specification); its table is `spec/specification.yaml`,
held against the specification's text by `tests/test_spec.py`.

Built so far: the folded-cascode fully differential OTA of the specification's
Requirements item 1 with two of its three CMFB loops, from gm/ID sweep to post-extraction
figures: `ota_cmfb_divider`, variant (a) (source followers, a poly-resistor divider with
bypass capacitors, a replica and an error amplifier), and `ota_cmfb_gatepair`, variant (b)
(two gate-driven differential pairs). Variant (c), `ota_cmfb_bulk` (bulk-driven pfet pairs,
each sense device in its own n-well, with the bench of its bulk junction current), runs
through every step and through the study set on both views, but one of its 50 extracted
runs failed a bench check in the study (the PSRR by AC and by the DC servo at tt 125 C
1.98 V disagree in sign), so it has no datasheet and the specification's table keeps it not
built. The report that ranks the variants (`reports/ranking.md`, written by `make study`
from the datasheets of one invocation) is built but has not been made from three
datasheets. Everything else the specification names is on the list of unmet figures
(`make unmet`), marked NOT BUILT.

## Set-up and the two commands

On a fresh Debian machine with ngspice, xschem, Magic, netgen, KLayout and sky130A under
`$PDK_ROOT` (default `/opt/pdk`), from the project's root:

    make study

installs the Debian packages the flow calls besides the EDA tools (`.ci/deps`: tcllib,
librsvg2-bin and the like) and runs the main job: gm/ID sweeps (5 corners) and sizing into
`design/sizing.yaml`, then for
every built cell the xschem schematic and netlists, the Magic layout, sign-off (DRC on both
decks, LVS, R+C extraction, layout check), the benches on the full PVT grid (5 corners x 3
temperatures x 3 supplies) and the 40-run Monte Carlo on the schematic and on the reduced
extracted netlist, pexcheck (compares the reduced extracted netlist with the full one at TT,
written by `capshare/pexcheck.py`), the datasheets in `reports/`, new rows in the ledger of
rows once met; then the report that ranks the variants from the datasheets this invocation
wrote (`reports/ranking.md`), the table of time per stage and the list of unmet figures.

    make test

runs the CI flow and then every test. The CI flow runs the sweeps once, then for every
built cell: the schematic, the short benches on the schematic (the CI subset: TT 27 C 1.8 V,
SS -40 C 1.62 V, FF 125 C 1.98 V and a 4-sample fixed-seed Monte Carlo), layout and
sign-off, the same benches on the reduced extracted netlist, pexcheck, the judge against the
ledger, and the planted faults. Both commands create `.venv` with the Python
packages of `requirements.txt`. `.ci/run` installs what it uses (Debian packages and the
venv), checks that each EDA tool is there, runs `make test`, prints the table of time per
stage (`make budget`) and prints the list of unmet figures last. Of the Python packages the
specification names, capshare imports numpy, matplotlib (the datasheet's pictures) and
pytest; `requirements.txt` lists those (and PyYAML). scipy and spicelib are served by the
registry too, but nothing in capshare imports them, so they are not installed: the benches
read ngspice's results as `echo` lines and `wrdata` text files, which spicelib's raw-file
reader does not read, and numpy covers the fits.

The cells: `make study` and `make test` run every cell that the specification's table
`spec/specification.yaml` marks `built: true` (`python -m capshare cells` prints them;
`CELLS="a b"` runs a subset, each of which must be built). Each cell has its own run
folders, `build/<cell>/`, `build/faults/<cell>/`, `build/judge-ci/<cell>.json`. A cell's
failure fails its own steps; the other cells' steps still run, and the flow then fails with
a line naming the cells that failed (`ci-flow: FAILED cells: ...`). The per-cell targets
(`schematic`, `layout`, `signoff`, `bench-sch`, `bench-pex`, `pexcheck`, `judge`, `faults`)
take `CELL=<cell>` and fail without it. The build folder is `$CAPSHARE_BUILD` when set, else
`build/`.

The time table: every stage's command runs through `python -m capshare timed`, which appends
its CPU seconds (user + system of the command and every descendant it waited for), wall
seconds, peak resident set and exit code to `build/timing.jsonl`, under one run id per
`make` command (`$CAPSHARE_RUN` when set). `make budget` prints the last run's table per
cell and stage (sweep, schematic, bench-sch, layout+signoff, bench-pex, pexcheck, judge,
faults, tests) with totals per cell and overall, and two budget lines per cell: the
extracted-view benches' CPU per condition against the schematic view's (budget at most 4x;
from the `cpu_s` of each condition in the bench results, `n/a` where there is none), and the
CI CPU minutes of the cell (budget at most 15). The budget lines are information only, never
gates: the project's gates count runs and steps, never seconds. A missing or garbled
`build/timing.jsonl` makes `make budget` fail.

Time of `.ci/run` on a clean clone with an empty HOME (`/usr/bin/time -v`, at commit
367c011): on this machine's 8 cores, run 20261217T171308Z, 6 min 54 s of wall time and
10.1 CPU-minutes, 508 tests passed; held to 2 cores (`taskset -c 0,1`), run
20261217T172120Z, 7 min 14 s of wall time and 9.0 CPU-minutes (the cell's stages 4.8,
the sweep 0.5, the tests 3.4), 508 tests passed, the largest process 0.4 GB. Before this
work (commit cb2067b) CI took about 17 min on 8 cores and 44 min on 2.

The specification's text is read from `$CAPSHARE_SPEC_MD` when set, else from `shared/`
beside the project's root (or beside a folder above it), else from `shared/` beside the
folder a clone was made from (its git remote `origin`, for a CI clone in a temporary folder);
a missing text fails the tests (`tests/test_paths.py`).

## The path

| step | target | code | output |
|---|---|---|---|
| specification table | `make cells` (prints the built cells) | `capshare/spec.py` | `spec/specification.yaml` |
| gm/ID sweeps (nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt), and the pfet sweep with the bulk as a swept terminal | `make sweep` | `benches/gmid_sweep.spice`, `capshare/sweep.py` | `build/gmid/`, `build/gmid/bulk/` |
| sizing | `make size` | `capshare/size.py`, `capshare/netlist.py` | `design/sizing.yaml` from `design/choices.yaml` |
| schematic | `make schematic CELL=...` | `xschem/`, `capshare/schematic.py` | `build/<cell>/<cell>.spice`, `.sch.spice`, `.svg` |
| layout | `make layout CELL=...` | `layout/*.tcl`, `capshare/layout.py` | `build/<cell>/<cell>.gds`, `.layout.json` |
| sign-off | `make signoff CELL=...` | `capshare/signoff.py`, `capshare/layoutcheck.py`, `layout/signoff_*.tcl` | `build/<cell>/signoff.json`, `.lvs.spice`, `.pex.spice` (full extraction), `.pexr.spice` (reduced) |
| benches | `make bench-sch bench-pex CELL=... SET=ci\|study` | `benches/ota_*.spice`, `capshare/bench.py` | `build/<cell>/bench/<view>/results.json` (the extracted view runs `<cell>.pexr.spice`) |
| pexcheck | `make pexcheck CELL=... SET=ci\|study` | `capshare/pexcheck.py` | compares the reduced extracted netlist with the full one at TT (written by `capshare/pexcheck.py`) |
| judge | `make judge CELL=...` (CI), `make study` | `capshare/judge.py`, `capshare/report.py` | `build/judge-ci/<cell>.json` (CI); `reports/<cell>.md`, `.json`, `reports/ledger.json` (study) |
| planted faults | `make faults CELL=...` (a CI stage), read by `tests/test_faults.py` | `capshare/faults.py`, `tests/faults/<cell>/*.patch`, `tests/faults/*.patch` | `build/faults/<cell>/<fault>.json`, `summary.json` |
| time table | `make budget` | `capshare/timing.py` | `build/timing.jsonl`; printed |
| ranking | `make ranking`, `make study` | `capshare/ranking.py` | `reports/ranking.md`, `ranking-vocm.png`, `ranking.json` (from `reports/<cell>.json`) |
| unmet list | `make unmet` | `capshare/unmet.py` | printed |

Build output goes to `build/` (or `$CAPSHARE_BUILD`) and is never committed (GDS, waveforms
and extraction output included).

## How the cell is judged

- Benches: an ideal DC servo (bench only) sets the differential input for Vod = 0, +0.8 V
  and -0.8 V. On the schematic one ngspice process per condition solves all three points
  and writes each point's node voltages (`op_zero.txt`, `op_pos.txt`, `op_neg.txt`). On
  the extracted view one process per point, each starting from the schematic's solution at
  that condition and point: `.nodeset` of every extracted node, mapped by net name (the
  layout labels every net, so extracted nodes are `NET`, `NET.tN`, `NET.nN`). In HSPICE
  compatibility mode, which the kit's models need (without it the current at TT comes out
  10 % higher), ngspice solves each DC-sweep point from the starting values, not from the
  point before, so continuation does not help and the starting values must be right for
  each point. Each run records which fallbacks ngspice needed (dynamic, true or spice3 gmin
  stepping, source stepping) and its total Newton iterations; the datasheet lists every
  condition that needed one. Each figure has an independent figure from another method,
  and a bench run fails when the two disagree: gain from AC and from the slope of a DC
  sweep; phase margin from the open-loop AC and from a loop-gain injection with the loop
  closed; output common mode from the servo and from a DC sweep interpolated at |Vod| =
  0.8 V; supply current from the VDD source and from the sum of the drain currents of
  every MOS device on the VDD net plus the bench's IBIAS (within 1 %: a missing 10 uA
  branch is 4 %). The Monte Carlo uses the `tt_mm` section; sample k is drawn with
  `setseed SEED+k` and `mc_source`, so it depends only on the seed and k.
- The extracted netlist the benches simulate is `build/<cell>/<cell>.pexr.spice`, Magic's
  flattened R+C extraction reduced by `capshare/pexreduce.py` (resistors below 10 ohm, or the
  cell's own `extraction: r_short_ohm` in the sizing table: 1 ohm for ota_cmfb_gatepair,
  shorted; internal nodes of at most 6 resistors with an RC time constant below 1 ps
  removed by a star-mesh transform, exact at DC, their capacitance shared among the
  neighbours by conductance). The full extraction `<cell>.pex.spice` stays the reference:
  `capshare/pexcheck.py` runs the nominal condition (TT 27 C 1.8 V) on it and fails when a
  figure of the reduced netlist differs by more than 0.2 dB of gain, 1 deg of phase margin,
  3 mV of output common mode or 1 % of current. The study simulates the full extraction
  beside the extracted view's benches; CI reuses the committed datasheet's comparison when
  both netlists are byte-identical to the ones it compared (sha256), and simulates the
  full extraction itself otherwise.
- Judge: a verdict per condition and per Monte Carlo sample; the worst condition per row
  (least for a minimum limit, greatest for a maximum limit, farthest from the centre for a
  window); the signed margin; the run id. Schematic and extracted views side by side; a
  view without results fails its row. Besides the specification's rows, one project check
  gates CI: the output common mode at Vod = 0, in the output common-mode row's window.
- Sign-off: Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol, beol, offgrid,
  floating_met) with zero errors; netgen LVS with the kit's setup on a one-instance wrapper
  cell that places the cell by position in both netlists (so a reordered `.subckt` line is
  a connectivity error netgen itself reports), read from its JSON and its last "Final
  result", with the two `.subckt` port lines compared in order as a second witness; netgen
  writes a `properties` entry only when it finds property errors, so its absence counts as
  none only where the log says the netlists match uniquely without them; flattened R+C
  extraction, which with its reduction must hold the kit devices (MOS, MIM capacitors and
  poly resistors) of an LVS extraction of the same layout, model by model; a KLayout check
  that every MOS device lies in a guard ring of its kind (in its own n-well for a pfet) tied
  to the device's own body net, found from the schematic device of its threshold flavour
  (lvt: every gate under LVTN) whose gate, drain and source nets label the device's gates
  and source/drain regions (the gate alone where none matches all three), and that every
  poly resistor (sky130_fd_pr__res_high_po) lies in a closed p+ ring on its body net.
  Poly resistors are drawn at widths outside the kit's fixed-width windows (0.35, 0.69,
  1.41, 2.85, 5.73 um, where Magic extracts res_high_po_0pXX with L only), so netgen
  compares W and L (1 %); a long resistor is cut into equal segments in series, which the
  kit's netgen setup adds up (each segment adds the model's end resistance: four segments
  of 37.2 um at W 0.5 um are 102.1 kohm against 100.0 kohm for one of 148.8 um, tt 27 C). Density and fill are not checked: the cell is not a finished tile. Shields on clock lines are not checked: this cell has no
  clock lines (the list of unmet figures holds the shield check as not built).
- Planted faults (`tests/faults/`): each a patch applied to a copy of the project; a fault
  counts as caught only where a gate that passes on the unpatched copy fails on the
  patched one. Every built cell gets every built fault: a patch that touches one cell's
  files is `tests/faults/<cell>/<fault>[.<side>].patch`, one that touches shared code (the
  judge, the layout generator's shared files) is `tests/faults/<fault>[.<side>].patch`; the
  cell's folder is looked in first, and a cell without a patch for a fault fails it. A gate
  that fails on the unpatched copy too (a row that is unmet) cannot judge a fault; the list
  of unmet figures says so.
- The list of unmet figures (`make unmet`) prints every binding row not met with its best
  figure and run, every row, cell, bench and fault of the specification not built yet, and
  faults not caught, not run or not judgeable. A row once met on the study set goes into
  `reports/ledger.json`, with the cells the study judged; CI fails when a row there is
  missed, when the ledger is missing or garbled, and when it holds no study of a judged
  cell. The rows are measured on the bare OTA with 1 pF on each output; the specification
  binds them to each variant as an SC integrator, so the list holds them in that form as
  not built.

## Results of the study

Each datasheet comes from one `make study` invocation; no study of all three variants
completed in one invocation yet, so `reports/ranking.md` is not made (the list of unmet
figures holds it as MISSING). Worst over the 45 PVT conditions and the 40 Monte Carlo
samples, schematic / extracted (the reduced R+C netlist, checked against the full
extraction at TT); each figure in a datasheet names its run.

Variant (a), `reports/ota_cmfb_divider.md`: run 20261218T005524Z (`make study JOBS=8` at
commit 89e3ab6, over all three cells; the other two failed one extracted check each, see
below). The reduced extraction agrees with the full one at TT within 0.12 dB of gain,
0.10 deg of phase margin, 0.14 mV of output common mode and 0.59 % of current (the full
extraction's bench took 4,732 s of CPU against 62 s for the reduced one).

| row | the specification's limit | schematic | extracted | verdict |
|---|---|---|---|---|
| differential DC gain, Vod = 0 | >= 55 dB | 69.65 dB (sf 125 C 1.62 V) | 69.51 dB (fs 125 C 1.62 V) | met |
| phase margin, 1 pF load | >= 60 deg | 79.96 deg (ss -40 C 1.62 V) | 75.85 deg (sf -40 C 1.62 V) | met |
| output common mode | 0.9 V +- 40 mV | 0.8760 V (sample 39) | 0.8783 V (sample 29) | met |
| OTA plus CMFB current | <= 400 uA | 239.9 uA (sf 125 C 1.98 V) | 239.4 uA (ff 125 C 1.98 V) | met |
| CMRR (stretch) | >= 70 dB | 65.96 dB (sample 28) | 65.07 dB (sample 32) | unmet |
| PSRR (stretch), 1 kHz | >= 60 dB | 74.17 dB (sample 28) | 72.58 dB (sample 32) | met |
| area (stretch), layout bounding box | <= 0.02 mm2 | 0.02023 mm2 (one layout) |  | unmet |

Every binding row is met after extraction, the output common mode with some 18 mV of its
40 mV left at its worst Monte Carlo sample; the CMRR row (stretch) is unmet on Monte Carlo
samples. The area exceeds the
stretch limit by 0.23 % since the divider's bypass capacitors joined the capacitor row. A listed miss of the extraction check's tests: for this cell a reduction that shorts
every parasitic resistor moves no figure past its bound (its figures do not depend on its
wiring resistance within the bounds), so that planted bad reduction is not caught here; one
that drops the parasitic capacitors is (`tests/test_pexreduce.py`; the miss is on the list of unmet figures, from `reports/findings.yaml`).

Variant (b), `reports/ota_cmfb_gatepair.md`: run 20261218T022103Z (`make study
CELLS=ota_cmfb_gatepair JOBS=8` at commit 3cb4b71), the design after commit da927ba. The
reduced extraction (1 ohm) agrees with the full one at TT within 0.05 dB, 0.05 deg, 2.4 mV
and 0.06 %.

| row | the specification's limit | schematic | extracted | verdict |
|---|---|---|---|---|
| differential DC gain, Vod = 0 | >= 55 dB | 61.98 dB (ff 125 C 1.62 V) | 61.8 dB (ff 125 C 1.62 V) | met |
| phase margin, 1 pF load | >= 60 deg | 78.39 deg (sf -40 C 1.8 V) | 73.27 deg (sf -40 C 1.98 V) | met |
| output common mode | 0.9 V +- 40 mV | 0.5776 V (fs -40 C 1.62 V) | 0.5668 V (fs -40 C 1.62 V) | unmet |
| OTA plus CMFB current | <= 400 uA | 309.4 uA (ss 125 C 1.98 V) | 308.9 uA (ss 125 C 1.98 V) | met |
| CMRR (stretch) | >= 70 dB | no figure (sample 31) | 64.31 dB (sample 32) | unmet |
| PSRR (stretch), 1 kHz | >= 60 dB | 90.13 dB (sample 37) | 86.82 dB (sample 8) | met |
| area (stretch), layout bounding box | <= 0.02 mm2 | 0.00540 mm2 (one layout) |  | met |

Its output common mode at |Vod| = 0.8 V stays unmet: at full swing one output sits at 0.5 V,
where a gate-driven nfet sense device is off (analysis and three recorded attempts in
`reports/attempts-ota_cmfb_gatepair-output_cm.md`). One Monte Carlo sample's CMRR on the
schematic is below the bench's resolution (no figure), which fails the row for that view.

Variant (c), `ota_cmfb_bulk`: in run 20261218T005524Z its schematic benches passed, and 49
of its 50 extracted runs (45 conditions and 5 Monte Carlo batches) passed their checks; at tt 125 C 1.98 V the PSRR by the DC servo
(solved at ngspice's default tolerances) came out at 102.1 dB of the other sign against
95.8 dB by AC, so the run wrote no datasheet. Solved to tighter tolerances the same deck
gives 95.8 dB of the AC's sign (commit 53b7036).

The rows are measured on the bare OTA with 1 pF on each output; the specification binds
them to each variant as an SC integrator, which is not built. The section names `sf` and
`fs` are the combined library's: `sf` measures nfet fast and pfet slow, `fs` the reverse
(the sweep records this per corner). The Monte Carlo draws sample k with the seed 8192 + k.

Time of those runs on this 8-core machine (`/usr/bin/time -v`): run 20261218T022103Z
(variant (b) alone) 39 min 17 s of wall time while a study of variant (c) ran beside it;
in run 20261218T005524Z variant (a) took 47 minutes, most of it the full extraction's
bench (three processes of some 26 CPU-minutes each), against 62 s of CPU per condition for
the reduced netlist.

## Drawing a cell's schematic

A cell's schematic is drawn once, as a circuit, and committed as `xschem/<cell>.sch`: VDD at
the top and VSS at the bottom, the differential halves mirrored, each branch a vertical
stack joined by wires, the bias network on one side and the CMFB on the other. Draw it in
xschem (or write its records once with a throwaway script) with any W and L; then
`python -m capshare schematic --cell <cell> --write` writes model, W, L, nf and mult of
each device from `design/sizing.yaml` by instance name and keeps placement and wires, and
writes the symbol `xschem/<cell>.sym` from the table's ports (inputs left, INP above INN;
outputs right, OUTP above OUTN; VDD on top, VSS at the bottom; VCM and IBIAS on the left
below the inputs). A net that the drawing joins through net labels (`lab_pin`, ports)
rather than wires must be named in the cell's `drawing_label_nets` in
`design/choices.yaml` (the ports, the bias rails and the nets between blocks); the
schematic step fails otherwise (`capshare/schematic.py` `check_drawing`), and the planted
fault `drawing_wires_to_labels` checks that it does. A wire label (`lab_wire`) names a net
drawn as one wired piece. The schematic step exports the drawing as SVG with a white
background; the judge renders it to PNG (rsvg-convert, Debian's librsvg2-bin) beside the
datasheet, which shows it with the nets joined through labels.

## Design notes

- Input pair: nfet_01v8 at an input common mode of 1.0 V; the reason, with the figures of
  the project's own sweep, is in `design/choices.yaml` and in the datasheet.
- The output common-mode row at |Vod| = 0.8 V is not met by variant (b): at full swing one
  output sits at 0.5 V, where a gate-driven nfet sense device is off, so both sense pairs
  steer fully. The analysis and three recorded attempts are in
  `reports/attempts-ota_cmfb_gatepair-output_cm.md`; the row stays on the list with its
  best figure.
- The three variants share the core (bias, input pair, folded cascode). Variants (a) and (c)
  steer the core's nmos sinks from a high-gain control node (CMC) behind an nmos mirror,
  Miller-compensated to the outputs by MIM capacitors, so the core's current shifts over
  corners do not become a common-mode offset; variant (b) steers the top pmos sources from
  a diode node. Each datasheet's "Design analysis" section gives its loop, headroom and
  linear range (written in `design/choices.yaml`, `design_analysis`).
- The common-mode loop of every variant is measured (loop gain, unity-gain frequency and
  phase margin at Vod = 0 and +-0.8 V by breaking the sensing terminals in a bench copy of
  the netlist; a common-mode step and pulls to either rail on the schematic) and its phase
  margin is the project's own check (45 deg), not a row of the specification.
- Variant (c)'s even-order error (the body effect is a square root) is centred at |Vod| =
  0.8 V by a 0.92 ratio of its load mirror; its sense devices' wells are forward biased at
  a 0.5 V output, and the datasheet's bulk junction current table gives that current per
  condition (the models have no parasitic vertical PNP, so its share into the substrate is
  not simulated).
- Variant (a)'s divider midpoint sees some 150 kohm and, once drawn, the poly resistors'
  own capacitance to the substrate (the kit's resistor model has none): without a bypass
  its common-mode loop had 19.6 to 23.0 deg of phase margin on the extracted netlist of the
  CI set (64.7 deg on the schematic). MIM capacitors of some 0.4 pF across each divider
  half (CB1, CB2) keep the midpoint on the outputs' mean above the divider's RC corner;
  the design analysis in its datasheet gives the figures and their runs.
- Starting estimates: the schematic's operating points start from the nodes a cell's
  `operating.nodeset` names (variants (a) and (c): the outputs and CMC); without them some
  of those cells' operating points failed every gmin and source stepping method. A point
  that still needed ngspice's transient fallback is counted and listed in the datasheet and
  stands only through the servo's and the figures' checks. The extracted view starts from
  the schematic's solution; the joints of a divider resistor drawn as series segments
  start from the schematic's voltages interpolated along the resistance.

## Tool facts found here

Seen while the benches were written (those runs were not kept; the figures are rough):

- The benches' DC servo (a B-source of gain G driving the differential input) makes ngspice
  test its output node's convergence to some 1e-6 V, that is Vod to 1e-6 / G: at G = 1e4
  variant (a)'s points at Vod = +-0.8 V at ss -40 C 1.62 V failed every gmin and source
  stepping method and landed on the servo's limit; at 200 they converged with dynamic gmin
  stepping alone. The side points run at 200, the Vod = 0 point (whose rejection figures
  need the resolution) at 1e4 (`capshare/bench.py`, SERVO_GAIN and SERVO_GAIN_SIDE).
- `wrdata` writes 9 significant digits unless `numdgt` is set; the common-mode loop's
  current runs take the sense side's current as the injection less the driving side's,
  which lost every digit at 9; the benches set 15.
- The transient of variant (a) with its divider bypass capacitors stopped at 10 ps
  ("timestep too small") in the bench copy X1, whose probe puts ideal voltage sources in the
  loop of capacitors through the outputs, the followers and the bypasses; ngspice's
  `rshunt` at 1e15 ohm (1 fA per volt) for the transient alone let it run. The step
  transient is the last analysis of a deck, so no other figure sees the shunts.
- The common-mode loop's per-side Middlebrook composition assumes one control node carries
  the loop; on variant (a)'s extracted netlist at Vod = +-0.8 V (a loop gain near 90 dB) it
  was up to 5.3 dB from the exact two-break figure, the same with the Sparse 1.3 solver in
  place of KLU, while the loop matrix from the two voltage runs agreed within 0.01 dB: the
  DC gain is checked against the latter where the sense terminals draw little current
  (`capshare/bench.py`, gain_independent).

- ngspice with `ngbehavior=hsa` solves every `.dc` sweep point like a new operating point
  from its starting values (with `set wnflag=1` in place of hsa, continuation works, but
  the figures at the ss and ff corners and every Monte Carlo sample changed: the kit's
  models are evaluated differently), so the benches give every operating point of the
  extracted view its own starting values instead.
- With `.options klu`, a `.nodeset` on a node that only ideal sources drive (the servo's
  B-source output, the loop-gain injection's nodes) fails with "The needed element doesn't
  exist in the matrix"; the benches set none there, and the runner treats that message as
  an error.
- Magic's R+C extraction of the same GDS, run twice (2026-12-17, the study's and a CI
  clone's), wrote the same resistors and devices but its coupling capacitors in another
  order, under other names, and one value with another last digit: the file's sha256
  does not identify an extraction. `capshare/pexcheck.py` compares a fingerprint instead
  (device lines, element counts, value sums within 1e-5).
- Cost of the extracted netlist (ota_cmfb_gatepair, runs of 2026-12-17 in build/proto,
  not kept): loading the combined library takes about 4 s of CPU per ngspice process,
  whatever the netlist; an AC point costs about 2 ms with the reduced netlist (537 nodes),
  17 ms with resistors below 1 ohm shorted (1,400 nodes) and far more on the full one, whose
  nominal bench took 413 s of CPU against 22 s for the reduced one.
