.include cobias_opamp.spice
.include cobias_pseudores.spice

.subckt cobias_core VDDH VSS VREF IOUT VB NBIAS OPOUT FB GATE HOLD

* CURRENT SOURCE MCS
* 16 units, each identical to the replica, give W/L = 1000 for gm RFB above 9 and low flicker
* noise. The n-well is on S, so the source-body voltage stays at zero. Each unit drives IOUT
* through its own cascode, with the gate on VSS, which sits in the unit's n-well.
XMCS1 X1 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS2 X2 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS3 X3 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS4 X4 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS5 X5 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS6 X6 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS7 X7 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS8 X8 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS9 X9 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS10 X10 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS11 X11 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS12 X12 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS13 X13 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS14 X14 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS15 X15 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCS16 X16 GATE S S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6

* MCS CASCODES
* One unit's width at half its length. The sources sit 1.29 V above VSS at tt, which leaves
* 0.7 V across each unit and 0.47 V across each cascode at 470 uA into 1.75 kOhm.
XMCC1 IOUT VSS X1 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC2 IOUT VSS X2 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC3 IOUT VSS X3 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC4 IOUT VSS X4 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC5 IOUT VSS X5 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC6 IOUT VSS X6 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC7 IOUT VSS X7 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC8 IOUT VSS X8 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC9 IOUT VSS X9 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC10 IOUT VSS X10 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC11 IOUT VSS X11 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC12 IOUT VSS X12 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC13 IOUT VSS X13 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC14 IOUT VSS X14 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC15 IOUT VSS X15 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMCC16 IOUT VSS X16 S sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6

* REPLICA
* The replica and its cascode match one MCS unit and its cascode, so that both see the same
* source-drain voltage and the 1:16 ratio holds over temperature. The replica's gate is on its
* cascode's drain.
XMREP XR VB VREF VREF sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6 ; one MCS unit, 1:16
XMREPC VB VSS XR VREF sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6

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
