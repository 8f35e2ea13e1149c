# capshare

Fully differential switched-capacitor front ends for a capacitive (MEMS) sensor on SKY130
(sky130A) 1.8 V devices: 8.192 MHz clock, 8 kHz band, OSR 512. The specification is kept
beside the project (the specification, in the shared folder); its table is
`spec/specification.yaml`, held against the specification's text by `tests/test_spec.py`.

Built so far: `ota_cmfb_gatepair`, the folded-cascode fully differential OTA with CMFB
variant (b) of the specification, Requirements item 1 (two gate-driven differential
pairs), from gm/ID sweep to post-extraction figures. Everything else the specification
names is on the list of unmet figures (`make unmet`), marked NOT BUILT.

## Set-up and the two commands

On a fresh machine (Debian, with ngspice, xschem, Magic, netgen, KLayout and sky130A
under `$PDK_ROOT`), from the project's root:

    make study

runs the main job: gm/ID sweeps (5 corners), sizing into `design/sizing.yaml`, the xschem
netlists, the Magic layout, sign-off (DRC on both decks, LVS, R+C extraction, layout
check), the benches on the full PVT grid (5 corners x 3 temperatures x 3 supplies) and the
40-run Monte Carlo on the schematic and on the extracted netlist, the datasheets in
`reports/`, and the list of unmet figures.

    make test

runs the CI flow (the short benches on the CI subset: TT 27 C 1.8 V, SS -40 C 1.62 V,
FF 125 C 1.98 V and a short fixed-seed Monte Carlo, on schematic and extracted netlist;
sign-off; the judge against the ledger of rows once met) and then every test, planted
faults included. Both commands create `.venv` with the Python packages of
`requirements.txt`. `.ci/run` installs what it uses (Debian packages and the venv), checks
that each EDA tool is there, runs `make test` and prints the list of unmet figures last.
Package note: every Python package the specification names (numpy, scipy, matplotlib,
pytest, spicelib) is served by the registry and installed under its own name.

## The path

| step | target | code | output |
|---|---|---|---|
| specification table | (tests) | `capshare/spec.py` | `spec/specification.yaml` |
| gm/ID sweeps | `make sweep` | `benches/gmid_sweep.spice`, `capshare/sweep.py` | `build/gmid/` |
| sizing | `make size` | `capshare/size.py` | `design/sizing.yaml` from `design/choices.yaml` |
| schematic | `make schematic` | `xschem/`, `capshare/schematic.py` | `build/<cell>/<cell>.spice`, `.sch.spice` |
| layout | `make layout` | `layout/*.tcl`, `capshare/layout.py` | `build/<cell>/<cell>.gds` |
| sign-off | `make signoff CELL=...` | `capshare/signoff.py`, `capshare/layoutcheck.py` | `build/<cell>/signoff.json`, `.lvs.spice`, `.pex.spice` |
| benches | `make bench-sch bench-pex SET=ci|study` | `benches/ota_*.spice`, `capshare/bench.py` | `build/<cell>/bench/<view>/results.json` |
| judge | `make judge` | `capshare/judge.py`, `capshare/report.py` | `reports/<cell>.md`, `.json`, `reports/ledger.json` |
| planted faults | `make faults` | `capshare/faults.py`, `tests/faults/*.patch` | `build/faults/` |
| unmet list | `make unmet` | `capshare/unmet.py` | printed |

Build output goes to `build/` and is never committed (GDS, waveforms and extraction
output included).
