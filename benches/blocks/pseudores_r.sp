* cobias_pseudores resistance at VB, small-signal and at 100 mV
.include ../../circuits/cobias_pseudores.spice

* Junction gmin sits across the device, so it is kept two decades below the lowest
* conductance worth reading.
.option gmin=1e-18

* VB FROM THE REPLICA
VREF vref 0 2.0
IDAC vb 0 25u
XMREP xr vb vref vref sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XMREPC vb 0 xr vref sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6

* HOLD SIDE, DRIVEN AT VB PLUS A STEP
Ehold hold_level 0 vb 0 1
Vstep hold hold_level dc 0 ac 1

XRP hold vb vb cobias_pseudores
Cw_MID xrp.mid vb 1f ; middle node over the well, which the schematic no longer carries

.control
op
let vb_v = v(vb)
print vb_v

* The sweep runs far below the corner set by the devices' own fF, so the reading is resistive.
ac lin 1 1e-9 1e-9
let r_ohm = real(1/(-i(vstep)))
print r_ohm

dc vstep -0.1 0.1 0.1
let current = -i(vstep)
let r_minus_ohm = -0.1/current[0]
let r_plus_ohm = 0.1/current[2]
print r_minus_ohm r_plus_ohm
.endc
.end
