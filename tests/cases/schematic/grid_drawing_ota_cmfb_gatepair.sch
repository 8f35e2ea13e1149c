v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota_cmfb_gatepair: folded-cascode fully differential OTA, CMFB by two gate-driven differential pairs
Written by capshare.schematic from the sizing table design/sizing.yaml.
Regenerate with: python -m capshare schematic --cell ota_cmfb_gatepair --write
Sizes and nets come from the table; edits made here are overwritten.
W = total width of one unit over its nf fingers (um), L (um), mult = parallel units.} -400 -330 0 0 0.3 0.3 {}
T {ports} -400 -120 0 0 0.3 0.3 {}
C {iopin.sym} -300 -60 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 20 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 60 0 0 {name=p4 lab=INN}
C {opin.sym} -300 100 0 0 {name=p5 lab=OUTP}
C {opin.sym} -300 140 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 180 0 0 {name=p7 lab=VCM}
C {ipin.sym} -300 220 0 0 {name=p8 lab=IBIAS}
T {group nbias} -100 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0
W=6.54
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 -30 20 -50 {}
C {lab_pin.sym} 20 -50 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
N -20 0 -40 0 {}
C {lab_pin.sym} -40 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
N 20 30 20 50 {}
C {lab_pin.sym} 20 50 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 20 0 40 0 {}
C {lab_pin.sym} 40 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias reference diode} -100 62 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 170 0 0 {name=MB1
W=6.54
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 140 20 120 {}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=VBP1}
N -20 170 -40 170 {}
C {lab_pin.sym} -40 170 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
N 20 200 20 220 {}
C {lab_pin.sym} 20 220 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 20 170 40 170 {}
C {lab_pin.sym} 40 170 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {bias mirror for VBP1} -100 232 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MB3
W=6.66
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 310 20 290 {}
C {lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=VBP2}
N -20 340 -40 340 {}
C {lab_pin.sym} -40 340 0 0 {name=l10 sig_type=std_logic lab=IBIAS}
N 20 370 20 390 {}
C {lab_pin.sym} 20 390 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 20 340 40 340 {}
C {lab_pin.sym} 40 340 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {bias mirror for VBP2} -100 402 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 510 0 0 {name=MB6
W=1.16
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
N 20 480 20 460 {}
C {lab_pin.sym} 20 460 0 1 {name=l13 sig_type=std_logic lab=VBN2}
N -20 510 -40 510 {}
C {lab_pin.sym} -40 510 0 0 {name=l14 sig_type=std_logic lab=VBN2}
N 20 540 20 560 {}
C {lab_pin.sym} 20 560 0 1 {name=l15 sig_type=std_logic lab=VSS}
N 20 510 40 510 {}
C {lab_pin.sym} 40 510 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {nmos cascode bias diode (low W/L)} -100 572 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 680 0 0 {name=M3
W=34.6
L=1
nf=4
mult=2
model=nfet_01v8
spiceprefix=X
}
N 20 650 20 630 {}
C {lab_pin.sym} 20 630 0 1 {name=l17 sig_type=std_logic lab=TAIL}
N -20 680 -40 680 {}
C {lab_pin.sym} -40 680 0 0 {name=l18 sig_type=std_logic lab=IBIAS}
N 20 710 20 730 {}
C {lab_pin.sym} 20 730 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 20 680 40 680 {}
C {lab_pin.sym} 40 680 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {input tail current source} -100 742 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M16
W=7.4
L=1
nf=2
mult=2
model=nfet_01v8
spiceprefix=X
}
N 20 820 20 800 {}
C {lab_pin.sym} 20 800 0 1 {name=l21 sig_type=std_logic lab=CT1}
N -20 850 -40 850 {}
C {lab_pin.sym} -40 850 0 0 {name=l22 sig_type=std_logic lab=IBIAS}
N 20 880 20 900 {}
C {lab_pin.sym} 20 900 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 20 850 40 850 {}
C {lab_pin.sym} 40 850 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {CMFB pair A tail} -100 912 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 1020 0 0 {name=M17
W=7.4
L=1
nf=2
mult=2
model=nfet_01v8
spiceprefix=X
}
N 20 990 20 970 {}
C {lab_pin.sym} 20 970 0 1 {name=l25 sig_type=std_logic lab=CT2}
N -20 1020 -40 1020 {}
C {lab_pin.sym} -40 1020 0 0 {name=l26 sig_type=std_logic lab=IBIAS}
N 20 1050 20 1070 {}
C {lab_pin.sym} 20 1070 0 1 {name=l27 sig_type=std_logic lab=VSS}
N 20 1020 40 1020 {}
C {lab_pin.sym} 40 1020 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {CMFB pair B tail} -100 1082 0 0 0.15 0.15 {layer=8}
T {group pbias} 220 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=MB2
W=14.46
L=1
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 340 30 340 50 {}
C {lab_pin.sym} 340 50 0 1 {name=l29 sig_type=std_logic lab=VBP1}
N 300 0 280 0 {}
C {lab_pin.sym} 280 0 0 0 {name=l30 sig_type=std_logic lab=VBP1}
N 340 -30 340 -50 {}
C {lab_pin.sym} 340 -50 0 1 {name=l31 sig_type=std_logic lab=VDD}
N 340 0 360 0 {}
C {lab_pin.sym} 360 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {pmos bias diode VBP1} 220 62 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 320 170 0 0 {name=MB4
W=1.61
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
N 340 200 340 220 {}
C {lab_pin.sym} 340 220 0 1 {name=l33 sig_type=std_logic lab=VBP2}
N 300 170 280 170 {}
C {lab_pin.sym} 280 170 0 0 {name=l34 sig_type=std_logic lab=VBP2}
N 340 140 340 120 {}
C {lab_pin.sym} 340 120 0 1 {name=l35 sig_type=std_logic lab=VDD}
N 340 170 360 170 {}
C {lab_pin.sym} 360 170 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {pmos cascode bias diode (low W/L)} 220 232 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 320 340 0 0 {name=MB5
W=14.46
L=1
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 340 370 340 390 {}
C {lab_pin.sym} 340 390 0 1 {name=l37 sig_type=std_logic lab=VBN2}
N 300 340 280 340 {}
C {lab_pin.sym} 280 340 0 0 {name=l38 sig_type=std_logic lab=VBP1}
N 340 310 340 290 {}
C {lab_pin.sym} 340 290 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 340 340 360 340 {}
C {lab_pin.sym} 360 340 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {pmos mirror feeding VBN2} 220 402 0 0 0.15 0.15 {layer=8}
T {group inpair} 540 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M1
W=10.6
L=0.5
nf=4
mult=2
model=nfet_01v8
spiceprefix=X
}
N 660 -30 660 -50 {}
C {lab_pin.sym} 660 -50 0 1 {name=l41 sig_type=std_logic lab=FOLDN}
N 620 0 600 0 {}
C {lab_pin.sym} 600 0 0 0 {name=l42 sig_type=std_logic lab=INP}
N 660 30 660 50 {}
C {lab_pin.sym} 660 50 0 1 {name=l43 sig_type=std_logic lab=TAIL}
N 660 0 680 0 {}
C {lab_pin.sym} 680 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {input pair (+)} 540 62 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 170 0 0 {name=M2
W=10.6
L=0.5
nf=4
mult=2
model=nfet_01v8
spiceprefix=X
}
N 660 140 660 120 {}
C {lab_pin.sym} 660 120 0 1 {name=l45 sig_type=std_logic lab=FOLDP}
N 620 170 600 170 {}
C {lab_pin.sym} 600 170 0 0 {name=l46 sig_type=std_logic lab=INN}
N 660 200 660 220 {}
C {lab_pin.sym} 660 220 0 1 {name=l47 sig_type=std_logic lab=TAIL}
N 660 170 680 170 {}
C {lab_pin.sym} 680 170 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {input pair (-)} 540 232 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 640 340 0 0 {name=MD1
W=2
L=0.5
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 660 310 660 290 {}
C {lab_pin.sym} 660 290 0 1 {name=l49 sig_type=std_logic lab=VSS}
N 620 340 600 340 {}
C {lab_pin.sym} 600 340 0 0 {name=l50 sig_type=std_logic lab=VSS}
N 660 370 660 390 {}
C {lab_pin.sym} 660 390 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 660 340 680 340 {}
C {lab_pin.sym} 680 340 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {dummy at the input pair's ends} 540 402 0 0 0.15 0.15 {layer=8}
T {group ptop} 860 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=M4
W=34.32
L=0.5
nf=4
mult=2
model=pfet_01v8
spiceprefix=X
}
N 980 30 980 50 {}
C {lab_pin.sym} 980 50 0 1 {name=l53 sig_type=std_logic lab=FOLDN}
N 940 0 920 0 {}
C {lab_pin.sym} 920 0 0 0 {name=l54 sig_type=std_logic lab=CMR}
N 980 -30 980 -50 {}
C {lab_pin.sym} 980 -50 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 980 0 1000 0 {}
C {lab_pin.sym} 1000 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {top current source, CMFB-controlled} 860 62 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 960 170 0 0 {name=M5
W=34.32
L=0.5
nf=4
mult=2
model=pfet_01v8
spiceprefix=X
}
N 980 200 980 220 {}
C {lab_pin.sym} 980 220 0 1 {name=l57 sig_type=std_logic lab=FOLDP}
N 940 170 920 170 {}
C {lab_pin.sym} 920 170 0 0 {name=l58 sig_type=std_logic lab=CMR}
N 980 140 980 120 {}
C {lab_pin.sym} 980 120 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 980 170 1000 170 {}
C {lab_pin.sym} 1000 170 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {top current source, CMFB-controlled} 860 232 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 960 340 0 0 {name=M18
W=14.94
L=0.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 370 980 390 {}
C {lab_pin.sym} 980 390 0 1 {name=l61 sig_type=std_logic lab=CMS}
N 940 340 920 340 {}
C {lab_pin.sym} 920 340 0 0 {name=l62 sig_type=std_logic lab=CMS}
N 980 310 980 290 {}
C {lab_pin.sym} 980 290 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 980 340 1000 340 {}
C {lab_pin.sym} 1000 340 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {CMFB sense-side diode load} 860 402 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 960 510 0 0 {name=M19
W=14.94
L=0.5
nf=2
mult=1
model=pfet_01v8
spiceprefix=X
}
N 980 540 980 560 {}
C {lab_pin.sym} 980 560 0 1 {name=l65 sig_type=std_logic lab=CMR}
N 940 510 920 510 {}
C {lab_pin.sym} 920 510 0 0 {name=l66 sig_type=std_logic lab=CMR}
N 980 480 980 460 {}
C {lab_pin.sym} 980 460 0 1 {name=l67 sig_type=std_logic lab=VDD}
N 980 510 1000 510 {}
C {lab_pin.sym} 1000 510 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {CMFB reference-side diode load, mirrored by M4 M5} 860 572 0 0 0.15 0.15 {layer=8}
T {group pcas} 1180 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M6
W=40.44
L=0.5
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1300 30 1300 50 {}
C {lab_pin.sym} 1300 50 0 1 {name=l69 sig_type=std_logic lab=OUTN}
N 1260 0 1240 0 {}
C {lab_pin.sym} 1240 0 0 0 {name=l70 sig_type=std_logic lab=VBP2}
N 1300 -30 1300 -50 {}
C {lab_pin.sym} 1300 -50 0 1 {name=l71 sig_type=std_logic lab=FOLDN}
N 1300 0 1320 0 {}
C {lab_pin.sym} 1320 0 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {pmos cascode} 1180 62 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1280 170 0 0 {name=M7
W=40.44
L=0.5
nf=4
mult=1
model=pfet_01v8
spiceprefix=X
}
N 1300 200 1300 220 {}
C {lab_pin.sym} 1300 220 0 1 {name=l73 sig_type=std_logic lab=OUTP}
N 1260 170 1240 170 {}
C {lab_pin.sym} 1240 170 0 0 {name=l74 sig_type=std_logic lab=VBP2}
N 1300 140 1300 120 {}
C {lab_pin.sym} 1300 120 0 1 {name=l75 sig_type=std_logic lab=FOLDP}
N 1300 170 1320 170 {}
C {lab_pin.sym} 1320 170 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {pmos cascode} 1180 232 0 0 0.15 0.15 {layer=8}
T {group ncas} 1500 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M8
W=10.14
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1620 -30 1620 -50 {}
C {lab_pin.sym} 1620 -50 0 1 {name=l77 sig_type=std_logic lab=OUTN}
N 1580 0 1560 0 {}
C {lab_pin.sym} 1560 0 0 0 {name=l78 sig_type=std_logic lab=VBN2}
N 1620 30 1620 50 {}
C {lab_pin.sym} 1620 50 0 1 {name=l79 sig_type=std_logic lab=SN}
N 1620 0 1640 0 {}
C {lab_pin.sym} 1640 0 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {nmos cascode} 1500 62 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1600 170 0 0 {name=M9
W=10.14
L=0.5
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1620 140 1620 120 {}
C {lab_pin.sym} 1620 120 0 1 {name=l81 sig_type=std_logic lab=OUTP}
N 1580 170 1560 170 {}
C {lab_pin.sym} 1560 170 0 0 {name=l82 sig_type=std_logic lab=VBN2}
N 1620 200 1620 220 {}
C {lab_pin.sym} 1620 220 0 1 {name=l83 sig_type=std_logic lab=SP}
N 1620 170 1640 170 {}
C {lab_pin.sym} 1640 170 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {nmos cascode} 1500 232 0 0 0.15 0.15 {layer=8}
T {group nsink} 1820 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=M10
W=21
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1940 -30 1940 -50 {}
C {lab_pin.sym} 1940 -50 0 1 {name=l85 sig_type=std_logic lab=SN}
N 1900 0 1880 0 {}
C {lab_pin.sym} 1880 0 0 0 {name=l86 sig_type=std_logic lab=IBIAS}
N 1940 30 1940 50 {}
C {lab_pin.sym} 1940 50 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 1940 0 1960 0 {}
C {lab_pin.sym} 1960 0 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {nmos current sink} 1820 62 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1920 170 0 0 {name=M11
W=21
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
N 1940 140 1940 120 {}
C {lab_pin.sym} 1940 120 0 1 {name=l89 sig_type=std_logic lab=SP}
N 1900 170 1880 170 {}
C {lab_pin.sym} 1880 170 0 0 {name=l90 sig_type=std_logic lab=IBIAS}
N 1940 200 1940 220 {}
C {lab_pin.sym} 1940 220 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 1940 170 1960 170 {}
C {lab_pin.sym} 1960 170 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {nmos current sink} 1820 232 0 0 0.15 0.15 {layer=8}
T {group cmfb} 2140 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M12
W=1.73
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 2260 -30 2260 -50 {}
C {lab_pin.sym} 2260 -50 0 1 {name=l93 sig_type=std_logic lab=CMS}
N 2220 0 2200 0 {}
C {lab_pin.sym} 2200 0 0 0 {name=l94 sig_type=std_logic lab=OUTP}
N 2260 30 2260 50 {}
C {lab_pin.sym} 2260 50 0 1 {name=l95 sig_type=std_logic lab=CT1}
N 2260 0 2280 0 {}
C {lab_pin.sym} 2280 0 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {CMFB pair A, output side} 2140 62 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2240 170 0 0 {name=M13
W=1.73
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 2260 140 2260 120 {}
C {lab_pin.sym} 2260 120 0 1 {name=l97 sig_type=std_logic lab=CMR}
N 2220 170 2200 170 {}
C {lab_pin.sym} 2200 170 0 0 {name=l98 sig_type=std_logic lab=VCM}
N 2260 200 2260 220 {}
C {lab_pin.sym} 2260 220 0 1 {name=l99 sig_type=std_logic lab=CT1}
N 2260 170 2280 170 {}
C {lab_pin.sym} 2280 170 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {CMFB pair A, reference side} 2140 232 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2240 340 0 0 {name=M14
W=1.73
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 2260 310 2260 290 {}
C {lab_pin.sym} 2260 290 0 1 {name=l101 sig_type=std_logic lab=CMS}
N 2220 340 2200 340 {}
C {lab_pin.sym} 2200 340 0 0 {name=l102 sig_type=std_logic lab=OUTN}
N 2260 370 2260 390 {}
C {lab_pin.sym} 2260 390 0 1 {name=l103 sig_type=std_logic lab=CT2}
N 2260 340 2280 340 {}
C {lab_pin.sym} 2280 340 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {CMFB pair B, output side} 2140 402 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2240 510 0 0 {name=M15
W=1.73
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 2260 480 2260 460 {}
C {lab_pin.sym} 2260 460 0 1 {name=l105 sig_type=std_logic lab=CMR}
N 2220 510 2200 510 {}
C {lab_pin.sym} 2200 510 0 0 {name=l106 sig_type=std_logic lab=VCM}
N 2260 540 2260 560 {}
C {lab_pin.sym} 2260 560 0 1 {name=l107 sig_type=std_logic lab=CT2}
N 2260 510 2280 510 {}
C {lab_pin.sym} 2280 510 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {CMFB pair B, reference side} 2140 572 0 0 0.15 0.15 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2240 680 0 0 {name=MD2
W=1
L=1
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
N 2260 650 2260 630 {}
C {lab_pin.sym} 2260 630 0 1 {name=l109 sig_type=std_logic lab=VSS}
N 2220 680 2200 680 {}
C {lab_pin.sym} 2200 680 0 0 {name=l110 sig_type=std_logic lab=VSS}
N 2260 710 2260 730 {}
C {lab_pin.sym} 2260 730 0 1 {name=l111 sig_type=std_logic lab=VSS}
N 2260 680 2280 680 {}
C {lab_pin.sym} 2280 680 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {dummy at the CMFB pairs' ends} 2140 742 0 0 0.15 0.15 {layer=8}
