* capshare OTA bench block: the servo at Vod = @@SGN@@VODPK (side @@SIDE@@), then, with the
* servo off, a DC sweep of Vid over three points w apart centred on the servo's input
* point (the output common mode's independent figure: Python interpolates Vod = @@SGN@@VODPK
* in it). w = WIN_FRAC x |servo input - its Vod = 0 value (VS0)|. Spliced into a
* condition's control script and into each Monte Carlo sample; @@P@@ as in
* ota_point_zero.spice. Leaves the servo on.
alter ven dc=1
alter vsw dc=0
alter vsg dc=@@SERVO_GAIN_SIDE@@
alter vtgt dc=@@SGN@@@@VODPK@@
op
set op@@SIDE@@ = $curplot
let vsx = v(vs)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
echo "CAPSHARE @@P@@vid_@@SIDE@@_V = $&vsx"
echo "CAPSHARE @@P@@vod_@@SIDE@@_V = $&vod"
echo "CAPSHARE @@P@@vocm_@@SIDE@@_V = $&voc"
echo "CAPSHARE @@P@@idd_@@SIDE@@_A = $&idd"
@@OPDUMP@@
@@IDEV@@
alter ven dc=0
let w = @@WIN_FRAC@@*abs({$op@@SIDE@@}.vsx - (@@VS0@@)) + 1e-6
let lo = {$op@@SIDE@@}.vsx - w
let hi = {$op@@SIDE@@}.vsx + w*1.001
dc vsw $&lo $&hi $&w
let vid = v(inp)-v(inn)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
wrdata @@P@@sweep_@@SIDE@@.dat vid vod voc idd
alter ven dc=1
alter vsw dc=0
