* capshare OTA mismatch Monte Carlo control script: samples FIRST to LAST-1 in one ngspice
* process. The library section is a *_mm one. Each sample k draws its own mismatch:
* `setseed SEED+k`, then `mc_source` re-reads the circuit (`.option seed` alone would
* repeat one sample); so a sample depends only on the seed and k, not on how the samples
* are split over processes, nor on which operating points a process solves (the deck's
* .nodeset lines draw no random number). The SAMPLE placeholder holds the blocks of the operating
* points asked for (capshare/bench.py), prefixed mc<k>_.
.control
set wr_singlescale
set wr_vecnames
* 15 significant digits in data files: the common-mode loop's current runs give the sense
* side's current as the injection less the driving side's (1 - iy), which at 9 digits lost
* every digit where iy is 1 to within 1e-6 (ota_cmfb_divider, extracted, at Vod = +-0.8 V)
set numdgt=15
let k = @@FIRST@@
dowhile k < @@LAST@@
* free the previous circuit before mc_source reads a new one (ngspice keeps every circuit
* it sources; on the extracted netlist a 5-sample process otherwise grew past 4 GB); the
* first sample keeps the circuit ngspice loaded from this deck, which mc_source re-reads
if k > @@FIRST@@
remcirc
end
let sd = @@SEED@@ + k
setseed $&sd
mc_source
set kk = "$&k"
@@SAMPLE@@
echo "CAPSHARE mc{$kk}_done = 1"
* free the sample's plots (its figures are printed and its data files written)
destroy all
let k = k + 1
end
echo "CAPSHARE mc_runs = $&k"
echo "CAPSHARE bench_done = 1"
quit
.endc
.end
