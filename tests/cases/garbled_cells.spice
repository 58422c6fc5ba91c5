* a netlist cut off in the middle of a subcircuit, as a crashed write would leave it
.subckt cobias_ls VDDH VDDL VSS IN OUT OUTB
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XMN1 OUTB IN VSS
