* capshare OTA bench block (a condition only, after ota_point_zero.spice): open-loop AC at
* Vod = 0 (servo on, vs held at AC ground), the loop gain of the closed-loop instance X2,
* and a fine DC sweep of Vid around the Vod = 0 point (servo off) for the gain's
* independent figure. Leaves the servo on at Vod = 0.
alter vsg dc=@@SERVO_GAIN@@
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
* servo off (Ven = 0 holds it at 0, Vsw sets the input): a span that moves Vod by about
* +-FINE_VOD at the AC gain
alter ven dc=0
let span = @@FINE_VOD@@/exp(ln(10)*gain_db/20)
let lo = {$op0}.vs0 - span
let hi = {$op0}.vs0 + span*1.001
let st = span/@@FINE_HALFSTEPS@@
dc vsw $&lo $&hi $&st
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
wrdata sweep_fine.dat vid vod voc
alter ven dc=1
alter vsw dc=0
