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
W=13.33
L=1
nf=2
mult=1
model=nfet_01v8
spiceprefix=X

