* capshare gm/ID sweep of nfet_01v8 and pfet_01v8: one ngspice process per corner.
* Template: capshare/sweep.py fills the placeholders (names between double at-signs) and runs it.
* Every L of both device types sits in this one deck. All nfets share gate GN and
* drain DN (VDS = +vds), all pfets share gate GP and drain DP (VDS = -vds); sources
* and bodies sit on their rails, so VSB = 0. Each nested DC sweep steps |VGS| from 0
* (inner) for each |VDS| of the outer sweep.
@@LIB@@
.temp @@TEMP@@
VGN gn 0 0
VDN dn 0 @@VDS0@@
VDDP vdp 0 @@VDDP@@
VGP gp vdp 0
VDP dp vdp -@@VDS0@@
@@DEVICES@@
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
@@SAVES@@
dc VGN 0 @@VGMAX@@ @@VGSTEP@@ VDN @@VDS0@@ @@VDS1@@ @@VDSSTEP@@
wrdata nfet.dat @@VECS_N@@
dc VGP 0 -@@VGMAX@@ -@@VGSTEP@@ VDP -@@VDS0@@ -@@VDS1@@ -@@VDSSTEP@@
wrdata pfet.dat @@VECS_P@@
echo "CAPSHARE sweep_done = 1"
quit
.endc
.end
