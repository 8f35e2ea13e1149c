* Reference netlist of the sign-off test cell drawn by signoff_cell.tcl (written directly as text,
* in the form of an xschem LVS netlist: top cell as a .subckt, ports in symbol order).
.subckt signoff_cell VDD VSS IN EN OUT
XMP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1
XMN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
XMN2 OUT EN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 m=1
.ends
.end
