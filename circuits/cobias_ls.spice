.subckt cobias_ls VDDH VDDL VSS IN OUT OUTB

* INPUT INVERTER
* Long channels keep the leakage of the 1.8 V devices to picoamps at ff and 85 C. Speed is not needed here.
XMNI INB IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.3 as=0.3 pd=2.6 ps=2.6 ; drives only the MN2 gate
XMPI INB IN VDDL VDDL sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.6 as=0.6 pd=4.6 ps=4.6 ; twice MNI for mobility

* PULL-DOWNS
* Minimum length is kept on purpose. The channel charge that couples VDDL ripple onto a low output
* scales with L squared, and the price is up to 2 nA of leakage from VDDH at 85 C.
XMN1 OUTB IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=1.2 as=2.4 pd=5.2 ps=10.4 ; at least 5x MP1 at VDDL 1.62 V, VDDH 5.5 V
XMN2 OUT INB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=1.2 as=2.4 pd=5.2 ps=10.4 ; same as MN1

* CROSS-COUPLED LOADS
XMP1 OUTB OUT VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; weak so MN1 wins, still rises in under 10 ns
XMP2 OUT OUTB VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; same as MP1

* WIRE LOADS
Cw_inb INB VSS 2f ; local, inverter to MN2

.ends cobias_ls
