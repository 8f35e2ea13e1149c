** a netlist of ota_cmfb_gatepair with a line that is neither a comment, the .subckt/.ends
** nor an X device line: the netlist reader must refuse it
.subckt ota_cmfb_gatepair VDD VSS INP INN OUTP OUTN VCM IBIAS
XMB0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=13.33 nf=2 m=1
V1 VCM VSS 0.9
.ends
