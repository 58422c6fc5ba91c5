* cobias_core current moved by a 100 mV, 10 kHz ripple on VDDH, reset released
.include ../../circuits/cobias_core.spice
.param rs=1400 code=184
.option gmin=1e-16

* SUPPLIES AND BIAS
VDDH vddh 0 dc {vdd} ac 0.1
VREF vref_source 0 2.0
RVREF vref_source vref 10
IIREF 0 nbias 10u
XMB1 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB2 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB3 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB4 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
IDAC vb 0 {11.5u + code*73.5n}

* RESET SWITCH, RELEASED
XSW hold rst5 vb vb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
VRST rst_source 0 0
RRST rst_source rst5 100

* After release the gate keeps the charge it had under reset, so its DC level is VB. With the
* switch off, HOLD sees about 1e-16 S at ss_cold, and .op then resolves it only to a few mV and
* often falls back to a transient. The inductor pins HOLD to VB in DC and is open at 10 kHz.
Lanchor hold vb 1e30

* SENSOR
Rsensor iout sense {rs} noisy=0
Vsense sense 0 0
Hsense isense 0 Vsense 1
Cpad iout 0 5p

XCORE vddh 0 vref iout vb nbias opout opout hold hold cobias_core

* WIRE LOADS
* The schematics of the drawn core, op-amp and pseudo-resistor carry no wire loads, so the
* estimates are kept here.
Cw_S xcore.s 0 0.9p ; n-well of MCS and routing
Cw_FB opout 0 0.65p ; CAC bottom plates over substrate
Cw_OPOUT opout 0 30f
Cw_GATE hold 0 60f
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

.control
op
let ibias_ua = v(isense)*1e6
let overhead_ua = (-i(vddh) - v(isense))*1e6
let overhead_mw = overhead_ua*v(vddh)*1e-3
print ibias_ua overhead_ua overhead_mw

* The ripple is 100 mV, far inside the loop's linear range, so its small-signal response is the
* one a transient would show, without the transient's 1e-3 relative error on 400 uA.
ac lin 1 10k 10k
let di_ua = mag(v(isense))*1e6
let s_ripple_uv = mag(v(xcore.s))*1e6
let opout_ripple_mv = mag(v(opout))*1e3
print di_ua s_ripple_uv opout_ripple_mv
.endc
.end
