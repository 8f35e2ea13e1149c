* capshare OTA mismatch Monte Carlo control script: one ngspice process for all samples.
* The library section is a *_mm one; `setseed` once, then `mc_source` at the top of each
* sample re-reads the circuit and draws new mismatch (`.option seed` alone would repeat
* one sample). Per sample: the servo at Vod = 0 and +-VODPK, and DC sweeps of Vid in
* windows around the +-VODPK points (independent figure, read by capshare/bench.py),
* then the rejection block (CMRR and PSRR, benches/ota_rejection.spice).
* Every process draws all samples in the same order (mc_source for each k) but analyses
* only samples FIRST to LAST-1, so the samples do not depend on how the runs are split
* over processes.
.control
set wr_singlescale
set wr_vecnames
setseed @@SEED@@
let k = 0
dowhile k < @@LAST@@
* free the previous sample's circuit before mc_source reads a new one (ngspice keeps every
* circuit it sources; on the extracted netlist a 5-sample process otherwise grew past 4 GB)
if k > 0
remcirc
end
mc_source
set kk = "$&k"
if k >= @@FIRST@@
if k < @@LAST@@
alter vtgt dc=0
op
set op0 = $curplot
let vs0 = v(vs)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
echo "CAPSHARE mc{$kk}_vid0_V = $&vs0"
echo "CAPSHARE mc{$kk}_vod0_V = $&vod"
echo "CAPSHARE mc{$kk}_voc0_V = $&voc"
alter vtgt dc=@@VODPK@@
op
set opp = $curplot
let vsp = v(vs)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
echo "CAPSHARE mc{$kk}_vid_pos_V = $&vsp"
echo "CAPSHARE mc{$kk}_vod_pos_V = $&vod"
echo "CAPSHARE mc{$kk}_vocm_pos_V = $&voc"
alter vtgt dc=-@@VODPK@@
op
set opn = $curplot
let vsn = v(vs)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
echo "CAPSHARE mc{$kk}_vid_neg_V = $&vsn"
echo "CAPSHARE mc{$kk}_vod_neg_V = $&vod"
echo "CAPSHARE mc{$kk}_vocm_neg_V = $&voc"
alter ven dc=0
let w = @@WIN_FRAC@@*abs({$opp}.vsp - {$op0}.vs0) + 1e-6
let lo = {$opp}.vsp - w
let hi = {$opp}.vsp + w*1.001
let st = w/@@WIN_HALFSTEPS@@
dc vsw $&lo $&hi $&st
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
wrdata mc{$kk}_sweep_pos.dat vid vod voc
let w = @@WIN_FRAC@@*abs({$opn}.vsn - {$op0}.vs0) + 1e-6
let lo = {$opn}.vsn - w
let hi = {$opn}.vsn + w*1.001
let st = w/@@WIN_HALFSTEPS@@
dc vsw $&lo $&hi $&st
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
wrdata mc{$kk}_sweep_neg.dat vid vod voc
alter ven dc=1
alter vsw dc=0
* rejection (CMRR, PSRR; benches/ota_rejection.spice), last in the sample
@@REJECTION@@
echo "CAPSHARE mc{$kk}_done = 1"
* free the sample's plots (its figures are printed and its data files written)
destroy all
end
end
let k = k + 1
end
echo "CAPSHARE mc_runs = $&k"
echo "CAPSHARE bench_done = 1"
quit
.endc
.end
