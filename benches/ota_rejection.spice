* capshare OTA rejection block (CMRR and PSRR), spliced by capshare/bench.py after
* ota_point_zero.spice (and ota_point_ac.spice) into a condition's control script and into
* each Monte Carlo sample. Needs the servo on (Ven = 1, Vsw = 0) and the target Vod = 0.
* @@P@@ prefixes result names and data files (empty for a PVT condition, mc<k>_ for a
* Monte Carlo sample).
* 1. Three short AC runs at Vod = 0 (the servo holds the DC point, vs is an AC ground):
*    differential input (Vacp +0.5, Vacn -0.5), input common mode (both +1), and VDD (+1).
*    capshare/bench.py reads the differential output, and for the differential input and
*    VDD also the output common mode, at the lowest frequency and at 1 kHz.
alter vsg dc=@@SERVO_GAIN@@
alter vtgt dc=0
ac dec @@REJ_PPD@@ @@REJ_FSTART@@ @@REJ_FSTOP@@
let vdr = real(v(outp)-v(outn))
let vdi = imag(v(outp)-v(outn))
let vcr = real((v(outp)+v(outn))/2)
let vci = imag((v(outp)+v(outn))/2)
wrdata @@P@@rej_dm.dat vdr vdi vcr vci
alter @vacp[acmag]=1
alter @vacn[acmag]=1
alter @vacn[acphase]=0
ac dec @@REJ_PPD@@ @@REJ_FSTART@@ @@REJ_FSTOP@@
let vdr = real(v(outp)-v(outn))
let vdi = imag(v(outp)-v(outn))
wrdata @@P@@rej_cm.dat vdr vdi
alter @vacp[acmag]=0
alter @vacn[acmag]=0
alter @vdd[acmag]=1
ac dec @@REJ_PPD@@ @@REJ_FSTART@@ @@REJ_FSTOP@@
let vdr = real(v(outp)-v(outn))
let vdi = imag(v(outp)-v(outn))
let vcr = real((v(outp)+v(outn))/2)
let vci = imag((v(outp)+v(outn))/2)
wrdata @@P@@rej_dd.dat vdr vdi vcr vci
alter @vdd[acmag]=0
alter @vacp[acmag]=0.5
alter @vacn[acmag]=0.5
alter @vacn[acphase]=180
* 2. Independent DC figures: the servo holds Vod = 0 while the input common mode steps by
*    +-CM_STEP (Vacp and Vacn DC together) and then VDD by +-VDD_STEP; the change of the
*    servo's differential input vs is the input-referred rejection (central differences).
* The servo's input vs changes by some 1e-9 to 1e-6 V here, below ngspice's default node
* tolerance (vntol 1e-6 V): these operating points are solved to REJ_VNTOL and REJ_RELTOL
* (capshare/bench.py), and the deck's tolerances are restored after them.
option vntol=@@REJ_VNTOL@@ reltol=@@REJ_RELTOL@@
alter vacp dc=@@CM_STEP@@
alter vacn dc=@@CM_STEP@@
op
set rjcp = $curplot
let rjcp_vs = v(vs)
let rjcp_vod = v(outp)-v(outn)
echo "CAPSHARE @@P@@rej_cmp_vod_V = $&rjcp_vod"
alter vacp dc=-@@CM_STEP@@
alter vacn dc=-@@CM_STEP@@
op
set rjcm = $curplot
let rjcm_vs = v(vs)
let rjcm_vod = v(outp)-v(outn)
echo "CAPSHARE @@P@@rej_cmm_vod_V = $&rjcm_vod"
let rj_dvid = {$rjcp}.rjcp_vs - {$rjcm}.rjcm_vs
echo "CAPSHARE @@P@@rej_cm_dvid_V = $&rj_dvid"
alter vacp dc=0
alter vacn dc=0
alter vdd dc=@@VDD_HI@@
op
set rjvp = $curplot
let rjvp_vs = v(vs)
let rjvp_voc = (v(outp)+v(outn))/2
let rjvp_vod = v(outp)-v(outn)
echo "CAPSHARE @@P@@rej_vddp_vod_V = $&rjvp_vod"
alter vdd dc=@@VDD_LO@@
op
set rjvm = $curplot
let rjvm_vs = v(vs)
let rjvm_voc = (v(outp)+v(outn))/2
let rjvm_vod = v(outp)-v(outn)
echo "CAPSHARE @@P@@rej_vddm_vod_V = $&rjvm_vod"
let rj_dvid = {$rjvp}.rjvp_vs - {$rjvm}.rjvm_vs
let rj_dvoc = {$rjvp}.rjvp_voc - {$rjvm}.rjvm_voc
echo "CAPSHARE @@P@@rej_vdd_dvid_V = $&rj_dvid"
echo "CAPSHARE @@P@@rej_vdd_dvoc_V = $&rj_dvoc"
alter vdd dc=@@VDD@@
* back to the deck's tolerances (ngspice's default vntol; reltol as ota_circuit.spice sets it)
option vntol=1e-6 reltol=1e-5
echo "CAPSHARE @@P@@rej_ok = 1"
