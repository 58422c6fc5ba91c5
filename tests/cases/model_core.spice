* A made-up extracted core for the model's net grouping: two MCS fingers (either orientation), a unit with its
* cascode, an nfet and a pfet on GATE that are not MCS, a cascode on VSS that does not reach IOUT, RFB and a
* resistor beside it, RP as two devices through an inner net, a device from VB to an op-amp net, one hanging from
* VB alone, the op-amp on its own nets, a dummy, and wiring capacitors.
.subckt cobias_core VDDH VSS VREF IOUT VB NBIAS OPOUT FB GATE HOLD
X0 s GATE IOUT s sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29 as=3.625 ps=25.29 w=25 l=2
X1 IOUT GATE s s sky130_fd_pr__pfet_g5v0d10v5 ad=3.625 pd=25.29
+ as=3.625 ps=25.29 w=25 l=2
X2 VSS GATE IOUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X3 VB GATE VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2
X15 net_19_03 GATE s s sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2
X16 IOUT VSS net_19_03 s sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1
X17 VB VSS xr VREF sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1
X4 FB s VSS sky130_fd_pr__res_high_po_2p85 l=25.1
X5 FB OPOUT VSS sky130_fd_pr__res_high_po_2p85 l=10
X6 VB VB xrp_mid VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
X7 xrp_mid HOLD HOLD VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10
X8 VB xopamp_bias xopamp_bias VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X13 xopamp_bias xopamp_bias VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X14 VB xstub xstub VB sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X9 xopamp_d1 s xopamp_tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2
X10 xopamp_tail NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
X11 VDDH VDDH VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=25 l=2
X12 HOLD FB sky130_fd_pr__cap_mim_m3_1 l=28.7 w=28.7
Cw0 FB HOLD 2.68e-12
Cw1 GATE IOUT 2.07e-13
.ends cobias_core
