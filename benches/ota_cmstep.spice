* capshare common-mode step block, at the Vod = 0 point of a PVT condition: the last block
* of a condition's deck (it sets the servo's state itself, and its transient's node shunts
* reach no other analysis). The servo's input vs is frozen in a transient (its huge L and C).
* 1. AC from the reference VCM to X1's output common mode (the step's linear prediction).
* 2. One transient: VCM steps by CMSTEP_V at CMSTEP_T (X1 and X2 both see it); then both
*    outputs of X1 and of X2 are pulled toward VSS by a current pulse, released, and later
*    pulled toward VDD and released (capshare/bench.py reads the windows). X2's recovery
*    times are measured here by ngspice (meas), X1's by capshare/bench.py from the data file.
alter ven dc=1
alter vsw dc=0
alter vsg dc=@@SERVO_GAIN@@
alter vtgt dc=0
alter @vacp[acmag]=0
alter @vacn[acmag]=0
alter @vcmstep[acmag]=1
ac dec @@AC_PPD@@ @@AC_FSTART@@ @@AC_FSTOP@@
let hr = real((v(outp)+v(outn))/2)
let hi = imag((v(outp)+v(outn))/2)
wrdata cmstep_ac.dat hr hi
alter @vcmstep[acmag]=0
alter @vacp[acmag]=0.5
alter @vacn[acmag]=0.5
* a 1e15 ohm shunt from every node to ground for the transient (capshare/bench.py, TR_RSHUNT)
option rshunt=@@TR_RSHUNT@@
tran @@TR_STEP@@ @@TR_STOP@@ 0 @@TR_MAX@@
let voc1 = (v(outp)+v(outn))/2
let voc2 = (v(outpl)+v(outnl))/2
let vod1 = v(outp)-v(outn)
wrdata cmstep_tran.dat voc1 voc2 vod1
meas tran dnref2 find voc2 at=@@DN_REF_T@@
meas tran upref2 find voc2 at=@@UP_REF_T@@
let dndev2 = abs(voc2 - dnref2)
let updev2 = abs(voc2 - upref2)
meas tran dnend2 find dndev2 at=@@DN_END_T@@
meas tran upend2 find updev2 at=@@UP_END_T@@
meas tran dnlast2 when dndev2=@@PULL_BAND_V@@ cross=last from=@@DN_REL_T@@ to=@@DN_END_T@@
meas tran uplast2 when updev2=@@PULL_BAND_V@@ cross=last from=@@UP_REL_T@@ to=@@UP_END_T@@
echo "CAPSHARE cmstep_dn_ref2_V = $&dnref2"
echo "CAPSHARE cmstep_up_ref2_V = $&upref2"
echo "CAPSHARE cmstep_dn_end2_V = $&dnend2"
echo "CAPSHARE cmstep_up_end2_V = $&upend2"
echo "CAPSHARE cmstep_dn_last2_s = $&dnlast2"
echo "CAPSHARE cmstep_up_last2_s = $&uplast2"
echo "CAPSHARE cmstep_done = 1"
