* capshare OTA bench control script for one PVT condition: every analysis of the
* condition in one ngspice process. Results: `CAPSHARE name = value` lines, and
* wrdata files that capshare/bench.py reads for the independent figures.
.control
set wr_singlescale
set wr_vecnames
* --- servo at Vod = 0 ---
alter vtgt dc=0
op
set op0 = $curplot
let vs0 = v(vs)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
echo "CAPSHARE vid0_V = $&vs0"
echo "CAPSHARE vod0_V = $&vod"
echo "CAPSHARE voc0_V = $&voc"
echo "CAPSHARE idd0_A = $&idd"
* --- servo at Vod = +VODPK ---
alter vtgt dc=@@VODPK@@
op
set opp = $curplot
let vsp = v(vs)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
echo "CAPSHARE vid_pos_V = $&vsp"
echo "CAPSHARE vod_pos_V = $&vod"
echo "CAPSHARE vocm_pos_V = $&voc"
echo "CAPSHARE idd_pos_A = $&idd"
* --- servo at Vod = -VODPK ---
alter vtgt dc=-@@VODPK@@
op
set opn = $curplot
let vsn = v(vs)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
echo "CAPSHARE vid_neg_V = $&vsn"
echo "CAPSHARE vod_neg_V = $&vod"
echo "CAPSHARE vocm_neg_V = $&voc"
echo "CAPSHARE idd_neg_A = $&idd"
* --- open-loop AC at Vod = 0 (servo on, vs held at AC ground) and loop gain of X2 ---
alter vtgt dc=0
ac dec @@AC_PPD@@ @@AC_FSTART@@ @@AC_FSTOP@@
let g = db(v(outp)-v(outn))
let ph = cph(v(outp)-v(outn))*180/pi
meas ac gain_db find g at=@@AC_FSTART@@
meas ac ugf_hz when g=0
meas ac ph_ugf find ph when g=0
let pm_deg = 180 + ph_ugf
echo "CAPSHARE gain_db = $&gain_db"
echo "CAPSHARE ugf_Hz = $&ugf_hz"
echo "CAPSHARE pm_deg = $&pm_deg"
let t = -v(fa)/v(fb)
let t_re = real(t)
let t_im = imag(t)
wrdata loop.dat t_re t_im
* --- servo off: DC sweeps of Vid (the servo held at 0 by Ven = 0, the input set by Vsw),
*     then transients at the servo's three input points ---
alter ven dc=0
* fine sweep: a span that moves Vod by about +-FINE_VOD at the AC gain
let span = @@FINE_VOD@@/exp(ln(10)*gain_db/20)
let lo = {$op0}.vs0 - span
let hi = {$op0}.vs0 + span*1.001
let st = span/@@FINE_HALFSTEPS@@
dc vsw $&lo $&hi $&st
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
wrdata sweep_fine.dat vid vod voc
* windows around the servo's +-VODPK points; Python interpolates Vod = +-VODPK in them
let w = @@WIN_FRAC@@*abs({$opp}.vsp - {$op0}.vs0) + 1e-6
let lo = {$opp}.vsp - w
let hi = {$opp}.vsp + w*1.001
let st = w/@@WIN_HALFSTEPS@@
dc vsw $&lo $&hi $&st
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
wrdata sweep_pos.dat vid vod voc idd
let w = @@WIN_FRAC@@*abs({$opn}.vsn - {$op0}.vs0) + 1e-6
let lo = {$opn}.vsn - w
let hi = {$opn}.vsn + w*1.001
let st = w/@@WIN_HALFSTEPS@@
dc vsw $&lo $&hi $&st
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
wrdata sweep_neg.dat vid vod voc idd
* the servo is off (Ven = 0): shrink its L and C so that the transients see ordinary
* element values (1e9 H and 1e9 F upset the transient's time step with KLU)
alter lservo = 1e-6
alter cservo = 1e-12
alter vsw dc={$op0}.vs0
tran @@TRAN_STEP@@ @@TRAN_STOP@@
meas tran iavg0 avg i(vdd) from=@@TRAN_FROM@@ to=@@TRAN_STOP@@
let idd = -iavg0
echo "CAPSHARE idd0_tran_A = $&idd"
alter vsw dc={$opp}.vsp
tran @@TRAN_STEP@@ @@TRAN_STOP@@
meas tran iavgp avg i(vdd) from=@@TRAN_FROM@@ to=@@TRAN_STOP@@
let idd = -iavgp
echo "CAPSHARE idd_pos_tran_A = $&idd"
alter vsw dc={$opn}.vsn
tran @@TRAN_STEP@@ @@TRAN_STOP@@
meas tran iavgn avg i(vdd) from=@@TRAN_FROM@@ to=@@TRAN_STOP@@
let idd = -iavgn
echo "CAPSHARE idd_neg_tran_A = $&idd"
* --- rejection (CMRR, PSRR; benches/ota_rejection.spice), after every other analysis so
*     that none of the figures above changes: the servo back on with its huge L and C ---
alter ven dc=1
alter vsw dc=0
alter lservo = 1e9
alter cservo = 1e9
@@REJECTION@@
echo "CAPSHARE bench_done = 1"
quit
.endc
.end
