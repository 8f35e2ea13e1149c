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
* the output common-mode reference, with a step source in series (0 V at DC and in every
* analysis but the common-mode step bench's transient and its AC run)
VCMREF vcm0 0 @@VOCM@@
VCMSTEP vcm vcm0 dc 0 ac 0 pulse(0 @@CMSTEP_V@@ @@CMSTEP_T@@ @@CMSTEP_TR@@ @@CMSTEP_TR@@ 1 2)
IB vdd ibias @@IBIAS_A@@
* --- open-loop instance X1 with a DC-only servo ---
* The servo sets the differential input so that Vod = v(tgt). Ven = 1 switches it on.
* Its gain is the voltage of Vsg, which each point's block sets: @@SERVO_GAIN@@ at Vod = 0
* (the rejection figures' resolution), @@SERVO_GAIN_SIDE@@ at the side points (see
* capshare/bench.py, SERVO_GAIN_SIDE).
* Its output ve reaches the input through a huge inductor to vs, held by a huge
* capacitor: at DC L is a short and C open (the servo acts), at AC vs is an AC ground.
* The servo output is limited to +-@@SERVO_LIMIT@@ V (tanh) so an unreachable target
* shows as a large Vod error, not as a run-away input.
Ven en 0 1
Vtgt tgt 0 0
Vsg sg 0 @@SERVO_GAIN@@
Bserr ve 0 v = @@SERVO_LIMIT@@*tanh(v(sg)*v(en)*(v(tgt) - v(outp,outn))/@@SERVO_LIMIT@@)
Lservo ve vs 1e9
Cservo vs 0 1e9
* Vsw adds a fixed differential input when the servo is off (DC sweeps, transients).
Vsw sw 0 0
Bip ipx 0 v = @@VICM@@ + (v(vs) + v(sw))/2
Bin inx 0 v = @@VICM@@ - (v(vs) + v(sw))/2
Vacp inp ipx dc 0 ac 0.5
Vacn inn inx dc 0 ac 0.5 180
* X1 is the bench copy of the DUT (capshare/bench.py bench_copy): the DUT with its
* output-sensing gate or bulk terminals joined back to the outputs through the common-mode
* loop probe, and a 0 V ammeter in the bulk lead of each device whose bulk is on OUTP, OUTN
* or VCM; at DC and with the injections at 0 (every analysis but the loop's AC runs) it is
* the DUT. INJVP, INJVN: the probe's series voltage injection on the OUTP and OUTN sides;
* INJIP, INJIN: its current injection (A/V) on each side.
VINJVP injvp 0 dc 0 ac 0
VINJVN injvn 0 dc 0 ac 0
VINJIP injip 0 dc 0 ac 0
VINJIN injin 0 dc 0 ac 0
X1 vdd vss inp inn outp outn vcm ibias injvp injvn injip injin @@CELL@@__cmprobe
CLP outp 0 @@CLOAD@@
CLN outn 0 @@CLOAD@@
* the common-mode step bench's large disturbance: compliance-limited current pulls (zero
* at DC) that pull both outputs of X1 and of X2 toward VSS (pldn) and then toward VDD (plup);
* the tanh limits the pull within about 50 mV of the rail, so no junction is driven
Vpldn pldn 0 dc 0 pwl(@@PULLDN_PWL@@)
Vplup plup 0 dc 0 pwl(@@PULLUP_PWL@@)
Bpdp outp 0 i = @@IPULL_A@@*v(pldn)*tanh(v(outp)/0.05)
Bpdn outn 0 i = @@IPULL_A@@*v(pldn)*tanh(v(outn)/0.05)
Bpup vdd outp i = @@IPULL_A@@*v(plup)*tanh((v(vdd)-v(outp))/0.05)
Bpun vdd outn i = @@IPULL_A@@*v(plup)*tanh((v(vdd)-v(outn))/0.05)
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
Bpdpl outpl 0 i = @@IPULL_A@@*v(pldn)*tanh(v(outpl)/0.05)
Bpdnl outnl 0 i = @@IPULL_A@@*v(pldn)*tanh(v(outnl)/0.05)
Bpupl vddl outpl i = @@IPULL_A@@*v(plup)*tanh((v(vddl)-v(outpl))/0.05)
Bpunl vddl outnl i = @@IPULL_A@@*v(plup)*tanh((v(vddl)-v(outnl))/0.05)
* starting point of the operating points (the extracted view: the schematic's solution at
* this condition, mapped onto the extracted nets by capshare/bench.py; for the schematic, the
* estimates the sizing table's operating.nodeset gives, if any)
@@NODESETS@@
