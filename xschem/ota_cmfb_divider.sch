v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1240 -440 1900 -440 {}
N -1240 160 1900 160 {}
C {iopin.sym} -1240 -440 0 1 {name=p_VDD lab=VDD}
C {iopin.sym} -1240 160 0 1 {name=p_VSS lab=VSS}
T {VDD} -1230 -470 0 0 0.25 0.25 {}
T {VSS} -1230 168 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -380 0 0 {name=M4
W=59.64
L=1
nf=12
mult=2
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -300 -280 0 0 {name=M6
W=40.44
L=0.5
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 -160 0 0 {name=M8
W=10.14
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -300 -60 0 0 {name=M10
W=41.76
L=1
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
N -280 -410 -280 -440 {}
N -280 -350 -280 -310 {}
C {lab_wire.sym} -280 -330 1 0 {name=l1 sig_type=std_logic lab=FOLDN}
N -280 -250 -280 -190 {}
N -280 -130 -280 -90 {}
C {lab_wire.sym} -280 -110 1 0 {name=l2 sig_type=std_logic lab=SN}
N -280 -30 -280 160 {}
N -280 -380 -250 -380 {}
C {lab_pin.sym} -250 -380 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -280 -280 -250 -280 {}
C {lab_pin.sym} -250 -280 0 1 {name=l4 sig_type=std_logic lab=VDD}
N -280 -160 -250 -160 {}
C {lab_pin.sym} -250 -160 0 1 {name=l5 sig_type=std_logic lab=VSS}
N -280 -60 -250 -60 {}
C {lab_pin.sym} -250 -60 0 1 {name=l6 sig_type=std_logic lab=VSS}
N -320 -380 -340 -380 {}
C {lab_pin.sym} -340 -380 0 0 {name=l7 sig_type=std_logic lab=VBP1}
N -320 -280 -340 -280 {}
C {lab_pin.sym} -340 -280 0 0 {name=l8 sig_type=std_logic lab=VBP2}
N -320 -160 -340 -160 {}
C {lab_pin.sym} -340 -160 0 0 {name=l9 sig_type=std_logic lab=VBN2}
C {sky130_fd_pr/pfet_01v8.sym} 300 -380 0 1 {name=M5
W=59.64
L=1
nf=12
mult=2
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 300 -280 0 1 {name=M7
W=40.44
L=0.5
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 1 {name=M9
W=10.14
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 1 {name=M11
W=41.76
L=1
nf=8
mult=1
model=nfet_01v8
spiceprefix=X
}
N 280 -410 280 -440 {}
N 280 -350 280 -310 {}
C {lab_wire.sym} 280 -330 1 0 {name=l10 sig_type=std_logic lab=FOLDP}
N 280 -250 280 -190 {}
N 280 -130 280 -90 {}
C {lab_wire.sym} 280 -110 1 0 {name=l11 sig_type=std_logic lab=SP}
N 280 -30 280 160 {}
N 280 -380 250 -380 {}
C {lab_pin.sym} 250 -380 0 0 {name=l12 sig_type=std_logic lab=VDD}
N 280 -280 250 -280 {}
C {lab_pin.sym} 250 -280 0 0 {name=l13 sig_type=std_logic lab=VDD}
N 280 -160 250 -160 {}
C {lab_pin.sym} 250 -160 0 0 {name=l14 sig_type=std_logic lab=VSS}
N 280 -60 250 -60 {}
C {lab_pin.sym} 250 -60 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 320 -380 340 -380 {}
C {lab_pin.sym} 340 -380 0 1 {name=l16 sig_type=std_logic lab=VBP1}
N 320 -280 340 -280 {}
C {lab_pin.sym} 340 -280 0 1 {name=l17 sig_type=std_logic lab=VBP2}
N 320 -160 340 -160 {}
C {lab_pin.sym} 340 -160 0 1 {name=l18 sig_type=std_logic lab=VBN2}
T {folded-cascode core} -170 -580 0 0 0.4 0.4 {}
N -280 -220 -460 -220 {}
C {opin.sym} -460 -220 0 1 {name=p_OUTN lab=OUTN}
N -460 -220 -460 -500 {}
C {lab_wire.sym} -460 -360 1 0 {name=l19 sig_type=std_logic lab=OUTN}
N 280 -220 420 -220 {}
N 420 -220 420 -260 {}
C {opin.sym} 420 -260 0 0 {name=p_OUTP lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -110 2 0 {name=CC2
W=20
L=20
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N -400 -140 -400 -220 {}
N -400 -80 -400 -60 {}
N -400 -60 -320 -60 {}
N -400 -60 -430 -60 {}
C {lab_pin.sym} -430 -60 0 0 {name=l20 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -110 2 1 {name=CC1
W=20
L=20
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 480 -140 480 -220 {}
N 480 -80 480 -60 {}
N 480 -60 320 -60 {}
N 480 -60 510 -60 {}
C {lab_pin.sym} 510 -60 0 1 {name=l21 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/nfet_01v8.sym} -120 -20 0 0 {name=M1
W=10.6
L=0.5
nf=4
mult=2
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 120 -20 0 1 {name=M2
W=10.6
L=0.5
nf=4
mult=2
model=nfet_01v8
spiceprefix=X
}
N -100 -50 -100 -330 {}
N -100 -330 -280 -330 {}
N 100 -50 100 -330 {}
N 100 -330 280 -330 {}
N -100 10 -100 40 {}
N -100 40 100 40 {}
N 100 40 100 10 {}
C {lab_wire.sym} -100 20 1 0 {name=l22 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} -20 70 0 0 {name=M3
W=34.58
L=1
nf=7
mult=2
model=nfet_01v8
spiceprefix=X
}
N 0 100 0 160 {}
N -40 70 -60 70 {}
C {lab_pin.sym} -60 70 0 0 {name=l23 sig_type=std_logic lab=IBIAS}
N 0 70 20 70 {}
C {lab_pin.sym} 20 70 0 1 {name=l24 sig_type=std_logic lab=VSS}
N -100 -20 -80 -20 {}
C {lab_pin.sym} -80 -20 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 100 -20 80 -20 {}
C {lab_pin.sym} 80 -20 0 0 {name=l26 sig_type=std_logic lab=VSS}
N -140 -20 -180 -20 {}
C {ipin.sym} -180 -20 0 0 {name=p_INP lab=INP}
N 140 -20 180 -20 {}
C {ipin.sym} 180 -20 0 1 {name=p_INN lab=INN}
T {input pair} -60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MD1
W=2
L=0.5
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N -180 130 -180 160 {}
N -180 70 -180 50 {}
N -180 50 -240 50 {}
N -240 50 -240 100 {}
N -240 100 -220 100 {}
C {lab_pin.sym} -240 50 0 0 {name=l27 sig_type=std_logic lab=VSS}
N -180 100 -160 100 {}
C {lab_pin.sym} -160 100 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -1160 80 0 1 {name=MB0
W=6.53
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -1180 110 -1180 160 {}
N -1180 50 -1180 20 {}
N -1180 20 -1140 20 {}
N -1140 20 -1140 80 {}
N -1180 20 -1180 -40 {}
C {ipin.sym} -1180 -40 0 0 {name=p_IBIAS lab=IBIAS}
N -1180 80 -1210 80 {}
C {lab_pin.sym} -1210 80 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -860 80 0 0 {name=MB1
W=6.53
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -840 110 -840 160 {}
N -880 80 -910 80 {}
C {lab_pin.sym} -910 80 0 0 {name=l30 sig_type=std_logic lab=IBIAS}
N -840 80 -810 80 {}
C {lab_pin.sym} -810 80 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -660 80 0 0 {name=MB3
W=6.66
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -640 110 -640 160 {}
N -680 80 -710 80 {}
C {lab_pin.sym} -710 80 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
N -640 80 -610 80 {}
C {lab_pin.sym} -610 80 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -860 -380 0 0 {name=MB2
W=14.46
L=1
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} -660 -380 0 0 {name=MB4
W=1.61
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N -840 -410 -840 -440 {}
N -840 -350 -840 50 {}
N -880 -380 -880 -330 {}
N -880 -330 -840 -330 {}
N -840 -380 -810 -380 {}
C {lab_pin.sym} -810 -380 0 1 {name=l34 sig_type=std_logic lab=VDD}
N -640 -410 -640 -440 {}
N -640 -350 -640 50 {}
N -680 -380 -680 -330 {}
N -680 -330 -640 -330 {}
N -640 -380 -610 -380 {}
C {lab_pin.sym} -610 -380 0 1 {name=l35 sig_type=std_logic lab=VDD}
N -840 -150 -810 -150 {}
C {lab_pin.sym} -810 -150 0 1 {name=l36 sig_type=std_logic lab=VBP1}
N -640 -150 -610 -150 {}
C {lab_pin.sym} -610 -150 0 1 {name=l37 sig_type=std_logic lab=VBP2}
C {sky130_fd_pr/pfet_01v8.sym} -1020 -380 0 1 {name=MB5
W=14.46
L=1
nf=3
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} -1020 80 0 1 {name=MB6
W=1.16
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N -1040 -410 -1040 -440 {}
N -1040 -350 -1040 50 {}
N -1040 110 -1040 160 {}
N -1000 80 -1000 20 {}
N -1000 20 -1040 20 {}
N -1000 -380 -970 -380 {}
C {lab_pin.sym} -970 -380 0 1 {name=l38 sig_type=std_logic lab=VBP1}
N -1040 -380 -1070 -380 {}
C {lab_pin.sym} -1070 -380 0 0 {name=l39 sig_type=std_logic lab=VDD}
N -1040 80 -1070 80 {}
C {lab_pin.sym} -1070 80 0 0 {name=l40 sig_type=std_logic lab=VSS}
N -1040 -150 -1070 -150 {}
C {lab_pin.sym} -1070 -150 0 0 {name=l41 sig_type=std_logic lab=VBN2}
T {bias} -1060 -580 0 0 0.4 0.4 {}
N 420 -220 540 -220 {}
N 540 -220 540 -320 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 -320 0 0 {name=MF1
W=101.8
L=1
nf=20
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N 540 -320 600 -320 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 -320 0 0 {name=MF2
W=101.8
L=1
nf=20
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
N -460 -500 820 -500 {}
N 820 -500 820 -320 {}
N 820 -320 860 -320 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 80 0 0 {name=MS1
W=3.5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 880 80 0 0 {name=MS2
W=3.5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 640 -350 640 -440 {}
N 640 -290 640 50 {}
C {lab_wire.sym} 640 -120 1 0 {name=l42 sig_type=std_logic lab=FP}
N 640 110 640 160 {}
N 640 -320 670 -320 {}
C {lab_pin.sym} 670 -320 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 640 80 670 80 {}
C {lab_pin.sym} 670 80 0 1 {name=l44 sig_type=std_logic lab=VSS}
N 600 80 570 80 {}
C {lab_pin.sym} 570 80 0 0 {name=l45 sig_type=std_logic lab=IBIAS}
N 900 -350 900 -440 {}
N 900 -290 900 50 {}
C {lab_wire.sym} 900 -120 1 0 {name=l46 sig_type=std_logic lab=FN}
N 900 110 900 160 {}
N 900 -320 930 -320 {}
C {lab_pin.sym} 930 -320 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 900 80 930 80 {}
C {lab_pin.sym} 930 80 0 1 {name=l48 sig_type=std_logic lab=VSS}
N 860 80 830 80 {}
C {lab_pin.sym} 830 80 0 0 {name=l49 sig_type=std_logic lab=IBIAS}
C {sky130_fd_pr/res_high_po.sym} 780 -210 2 1 {name=RD1
W=0.5
L=448
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 780 -90 0 0 {name=RD2
W=0.5
L=448
model=res_high_po
spiceprefix=X
mult=1
}
N 640 -240 780 -240 {}
N 780 -180 780 -120 {}
N 780 -60 900 -60 {}
N 900 -60 990 -60 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 990 -210 2 1 {name=CB1
W=14
L=14
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 780 -240 990 -240 {}
N 990 -180 990 -150 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 990 -90 0 1 {name=CB2
W=14
L=14
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
N 990 -150 990 -120 {}
N 760 -210 730 -210 {}
C {lab_pin.sym} 730 -210 0 0 {name=l50 sig_type=std_logic lab=VSS}
N 760 -90 730 -90 {}
C {lab_pin.sym} 730 -90 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -150 0 0 {name=ME1
W=3.72
L=1
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -150 0 1 {name=ME2
W=3.72
L=1
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
N 780 -150 990 -150 {}
N 990 -150 1080 -150 {}
C {lab_wire.sym} 830 -150 0 0 {name=l52 sig_type=std_logic lab=CMX}
C {sky130_fd_pr/pfet_01v8.sym} 1210 -380 0 0 {name=MTE
W=14.46
L=1
nf=3
mult=2
model=pfet_01v8
spiceprefix=X
}
N 1230 -410 1230 -440 {}
N 1190 -380 1170 -380 {}
C {lab_pin.sym} 1170 -380 0 0 {name=l53 sig_type=std_logic lab=VBP1}
N 1230 -380 1260 -380 {}
C {lab_pin.sym} 1260 -380 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 1120 -180 1120 -220 {}
N 1120 -220 1340 -220 {}
N 1340 -220 1340 -180 {}
C {lab_wire.sym} 1230 -220 0 0 {name=l55 sig_type=std_logic lab=CTE}
N 1230 -350 1230 -220 {}
N 1120 -150 1340 -150 {}
N 1230 -150 1230 -220 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 80 0 1 {name=M16
W=6.76
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1320 80 0 0 {name=M17
W=6.76
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 1120 -120 1120 50 {}
C {lab_wire.sym} 1120 -40 1 0 {name=l56 sig_type=std_logic lab=CMS}
N 1340 -120 1340 50 {}
N 1160 80 1160 20 {}
N 1160 20 1120 20 {}
N 1160 80 1300 80 {}
N 1120 110 1120 160 {}
N 1120 80 1090 80 {}
C {lab_pin.sym} 1090 80 0 0 {name=l57 sig_type=std_logic lab=VSS}
N 1340 110 1340 160 {}
N 1340 80 1370 80 {}
C {lab_pin.sym} 1370 80 0 1 {name=l58 sig_type=std_logic lab=VSS}
N 1340 -40 1370 -40 {}
C {lab_pin.sym} 1370 -40 0 1 {name=l59 sig_type=std_logic lab=CMC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 -320 0 1 {name=MF3
W=101.8
L=1
nf=20
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1560 80 0 1 {name=MS3
W=3.5
L=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1540 -350 1540 -440 {}
N 1540 -290 1540 50 {}
C {lab_wire.sym} 1540 -120 1 0 {name=l60 sig_type=std_logic lab=FR}
N 1540 110 1540 160 {}
N 1540 -150 1380 -150 {}
N 1540 -320 1510 -320 {}
C {lab_pin.sym} 1510 -320 0 0 {name=l61 sig_type=std_logic lab=VSS}
N 1540 80 1510 80 {}
C {lab_pin.sym} 1510 80 0 0 {name=l62 sig_type=std_logic lab=VSS}
N 1580 80 1610 80 {}
C {lab_pin.sym} 1610 80 0 1 {name=l63 sig_type=std_logic lab=IBIAS}
N 1580 -320 1620 -320 {}
C {ipin.sym} 1620 -320 0 1 {name=p_VCM lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1720 80 0 0 {name=MD4
W=2
L=1
nf=1
mult=2
model=nfet_01v8_lvt
spiceprefix=X
}
N 1740 110 1740 160 {}
N 1740 50 1740 30 {}
N 1740 30 1680 30 {}
N 1680 30 1680 80 {}
N 1680 80 1700 80 {}
C {lab_pin.sym} 1680 30 0 0 {name=l64 sig_type=std_logic lab=VSS}
N 1740 80 1770 80 {}
C {lab_pin.sym} 1770 80 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {error amplifier} 1100 -250 0 0 0.25 0.25 {}
T {nmos mirror load:} 1170 -20 0 0 0.2 0.2 {}
T {M16 diode (CMS), M17 out (CMC)} 1170 -5 0 0 0.2 0.2 {}
T {replica on VCM} 1480 -250 0 0 0.25 0.25 {}
T {Miller capacitors} -500 -30 0 0 0.2 0.2 {}
T {CMC to OUTN} -500 -15 0 0 0.2 0.2 {}
T {Miller capacitors} 500 -30 0 0 0.2 0.2 {}
T {CMC to OUTP} 500 -15 0 0 0.2 0.2 {}
T {CMFB (a): source followers, a resistive divider and an error amplifier} 560 -600 0 0 0.4 0.4 {}
T {MF1, MF2 follow OUTP, OUTN (lvt, weak inversion); RD1, RD2 (res_high_po) give CMX, bypassed by CB1, CB2; MF3 shifts VCM alike to FR} 560 -570 0 0 0.25 0.25 {}
