* capshare OTA bench circuit, cell @@CELL@@, condition @@COND@@
* Template: capshare/bench.py fills the placeholders (names between double at-signs),
* then appends one control script (ota_corner.spice or ota_mc.spice).
* Ideal sources, the DC servo, the loads and the loop-gain injection live only here,
* in the bench, never in the cell.
@@LIB@@
.temp @@TEMP@@
.include @@DUT@@
.option reltol=1e-5
* KLU: measured about 5x faster than the default sparse solver on the R+C extracted netlist
.options klu
* --- supplies and references (IBIAS is pushed from the bench's VDD node, so the VDD
*     source's current includes it) ---
VDD vdd 0 @@VDD@@
VSS vss 0 0
VCMREF vcm 0 @@VOCM@@
IB vdd ibias @@IBIAS_A@@
* --- open-loop instance X1 with a DC-only servo ---
* The servo sets the differential input so that Vod = v(tgt). Ven = 1 switches it on.
* Its output ve reaches the input through a huge inductor to vs, held by a huge
* capacitor: at DC L is a short and C open (the servo acts), at AC vs is an AC ground.
* The servo output is limited to +-@@SERVO_LIMIT@@ V (tanh) so an unreachable target
* shows as a large Vod error, not as a run-away input.
Ven en 0 1
Vtgt tgt 0 0
Bserr ve 0 v = @@SERVO_LIMIT@@*tanh(@@SERVO_GAIN@@*v(en)*(v(tgt) - v(outp,outn))/@@SERVO_LIMIT@@)
Lservo ve vs 1e9
Cservo vs 0 1e9
* Vsw adds a fixed differential input when the servo is off (DC sweeps, transients).
Vsw sw 0 0
Bip ipx 0 v = @@VICM@@ + (v(vs) + v(sw))/2
Bin inx 0 v = @@VICM@@ - (v(vs) + v(sw))/2
Vacp inp ipx dc 0 ac 0.5
Vacn inn inx dc 0 ac 0.5 180
X1 vdd vss inp inn outp outn vcm ibias @@CELL@@
CLP outp 0 @@CLOAD@@
CLN outn 0 @@CLOAD@@
* --- closed-loop instance X2: unity differential feedback through ideal elements,
*     loop broken by a series voltage injection (Middlebrook) between fa and fb.
*     fa is driven by an ideal VCVS (zero impedance), fb only drives ideal sources
*     (infinite impedance), so T = -v(fa)/v(fb) is the loop gain. Own supply source. ---
VDDL vddl 0 @@VDD@@
IBL vddl ibiasl @@IBIAS_A@@
Efb fa 0 outpl outnl 1
Vinj fb fa dc 0 ac 1
Bipl inpl 0 v = @@VICM@@ - v(fb)/2
Binl innl 0 v = @@VICM@@ + v(fb)/2
X2 vddl vss inpl innl outpl outnl vcm ibiasl @@CELL@@
CLPL outpl 0 @@CLOAD@@
CLNL outnl 0 @@CLOAD@@
* starting point of the operating points (the extracted view: the schematic's solution at
* this condition, mapped onto the extracted nets by capshare/bench.py; empty for the schematic)
@@NODESETS@@
