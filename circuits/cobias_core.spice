.include cobias_opamp.spice
.include cobias_pseudores.spice

.subckt cobias_core VDDH VSS VREF IOUT VB NBIAS OPOUT FB GATE HOLD

* CURRENT SOURCE MCS
* 16 units, each identical to the replica, give W/L = 1000 for gm RFB above 9 and low flicker
* noise. The n-well is on S, so the source-body voltage stays at zero.
XMCS1 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS2 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS3 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS4 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS5 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS6 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS7 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS8 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS9 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS10 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS11 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS12 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS13 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS14 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS15 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS16 IOUT GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6

* REPLICA
XMREP VB VB VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6 ; one MCS unit, 1:16

* TIA
XOPAMP VDDH VSS VREF S OPOUT NBIAS cobias_opamp
XRFB FB S VSS sky130_fd_pr__res_high_po_2p85 l=25.1 ; 3.00 kOhm at tt with its ends, wide for low end-resistance spread

* COUPLING CAPACITOR
* 36 units of 1.67 pF give 60 pF. The top plates (c0) are on HOLD, so the bottom-plate
* substrate capacitance lands on the low-impedance FB side.
XCAC1 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC2 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC3 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC4 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC5 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC6 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC7 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC8 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC9 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC10 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC11 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC12 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC13 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC14 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC15 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC16 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC17 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC18 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC19 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC20 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC21 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC22 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC23 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC24 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC25 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC26 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC27 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC28 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC29 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC30 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC31 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC32 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC33 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC34 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC35 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCAC36 HOLD FB sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7

* GATE BIAS
XRP HOLD VB VB cobias_pseudores

.ends cobias_core
