* cobias_core TIA and gate loop margins, Tian double injection, reset released (or held)
.include ../../circuits/cobias_core.spice
.param rs=1050 code=184 held=0

.option gmin=1e-16

* SUPPLIES AND BIAS
VDDH vddh 0 {vdd}
VREF vref_source 0 2.0
RVREF vref_source vref 10
IIREF 0 nbias 10u
XMB1 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB2 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB3 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB4 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
IDAC vb 0 {11.5u + code*73.5n}

* RESET SWITCH
XSW hold rst5 vb vb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
VRST rst_source 0 {held*vdd}
RRST rst_source rst5 100

* After release the gate keeps the charge it had under reset, so its DC level is VB. With the
* switch off, HOLD sees about 1e-16 S at ss_cold, and .op then resolves it only to a few mV and
* often falls back to a transient. The inductor pins HOLD to VB in DC and is open (below 1e-20 S)
* over the whole sweep.
Lanchor hold vb 1e30

* SENSOR
Rsensor iout sense {rs} noisy=0
Vsense sense 0 0
Hsense isense 0 Vsense 1
Cpad iout 0 5p

XCORE vddh 0 vref iout vb nbias opout fb gate hold cobias_core

* WIRE LOADS
* The schematics of the drawn core, op-amp and pseudo-resistor carry no wire loads, so the
* estimates are kept here.
Cw_S xcore.s 0 0.9p ; n-well of MCS and routing
Cw_FB fb 0 0.65p ; CAC bottom plates over substrate
Cw_OPOUT opout 0 30f
Cw_GATE gate 0 60f
Cw_HOLD hold 0 30f
Cw_IOUT iout 0 40f
Cw_MID xcore.xrp.mid vb 1f ; pseudo-resistor middle node, over its well
Cw_TAIL xcore.xopamp.tail 0 5f
Cw_D1 xcore.xopamp.d1 0 2f
Cw_D2 xcore.xopamp.d2 0 2f
Cw_VPC xcore.xopamp.vpc 0 5f
Cw_MIRG xcore.xopamp.mirg 0 5f
Cw_MIRS xcore.xopamp.mirs 0 2f
Cw_X2S xcore.xopamp.x2s 0 2f
Cw_X2 xcore.xopamp.x2 0 20f
Cw_ON xcore.xopamp.on 0 3f

* LOOP BREAKS
* Each break is a series source from the driving side to the loaded side, with a current source
* into the loaded side (see tian.spice). Both are shorts in DC, so the operating point is the
* macro's.
Vtia fb opout dc 0 ac 0
Itia 0 fb dc 0 ac 0
Vgate gate hold dc 0 ac 0
Igate 0 gate dc 0 ac 0

.control
op
let ibias_ua = v(isense)*1e6
let opout_v = v(opout)
let rfb_ohm = (v(opout) - v(xcore.s))/(-i(vtia))
let gm_rfb = 16*@m.xcore.xmcs1.msky130_fd_pr__pfet_g5v0d10v5[gm]*rfb_ohm
print ibias_ua opout_v rfb_ohm gm_rfb

* LOOP GAINS
* The margins come from the files: python3 -m cobias.loopgain RUNFOLDER
set tian_sweep = "dec 20 1e-10 1e9"
set tian_voltage = vtia
set tian_current = itia
set tian_driver = opout
set tian_load = fb
set tian_file = loop_tia.txt
.include ../tian.spice
set tian_voltage = vgate
set tian_current = igate
set tian_driver = hold
set tian_load = gate
set tian_file = loop_gate.txt
.include ../tian.spice
.endc
.end
