* capshare OTA bench block: the servo at Vod = 0 (an operating point). Spliced by
* capshare/bench.py into a condition's control script (ota_corner.spice) and into each
* Monte Carlo sample (ota_mc.spice). @@P@@ prefixes result names (empty for a condition,
* mc<k>_ for a sample). The block sets the servo's state itself.
alter ven dc=1
alter vsw dc=0
alter vsg dc=@@SERVO_GAIN@@
alter vtgt dc=0
op
set op0 = $curplot
let vs0 = v(vs)
let vod = v(outp)-v(outn)
let voc = (v(outp)+v(outn))/2
let idd = -i(vdd)
echo "CAPSHARE @@P@@vid0_V = $&vs0"
echo "CAPSHARE @@P@@vod0_V = $&vod"
echo "CAPSHARE @@P@@voc0_V = $&voc"
echo "CAPSHARE @@P@@idd0_A = $&idd"
@@OPDUMP@@
@@IDEV@@
