* capshare OTA bench control script for one PVT condition. capshare/bench.py splices the
* blocks of the operating points it asks for (the POINTS placeholder): on the schematic all of
* them in one ngspice process (ota_point_zero, ota_point_ac, ota_rejection, then
* ota_point_side for +VODPK and for -VODPK); on the extracted netlist one process per
* operating point, each starting from the schematic's solution at that point (.nodeset).
* Results: `CAPSHARE name = value` lines, and wrdata files that capshare/bench.py reads
* for the independent figures.
.control
set wr_singlescale
set wr_vecnames
* 15 significant digits in data files: the common-mode loop's current runs give the sense
* side's current as the injection less the driving side's (1 - iy), which at 9 digits lost
* every digit where iy is 1 to within 1e-6 (ota_cmfb_divider, extracted, at Vod = +-0.8 V)
set numdgt=15
@@POINTS@@
rusage totiter
echo "CAPSHARE bench_done = 1"
quit
.endc
.end
