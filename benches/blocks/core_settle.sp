* cobias_core power-up under reset, then the current 20 us after release against its held value
.include ../../circuits/cobias_core.spice
.param rs=1400 code=184

* SUPPLIES AND BIAS
* VREF and IREF are present before VDDH, which ramps in 1 us.
VDDH vddh 0 pwl(0 0 1u {vdd})
VREF vref_source 0 2.0
RVREF vref_source vref 10
IIREF 0 nbias 10u
XMB1 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB2 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB3 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB4 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
IDAC vb 0 {11.5u + code*73.5n}

* RESET SWITCH
* The switch gate follows VDDH up, as the level shifter's output does, and is released at 60 us.
XSW hold rst5 vb vb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
VRST rst_source 0 pwl(0 0 1u {vdd} 60u {vdd} 60.001u 0)
RRST rst_source rst5 100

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
tran 5n 82u 0 50n

* POWER-UP UNDER RESET
meas tran held_a avg v(isense) from=58u to=60u
meas tran at_10us_a find v(isense) at=10u
let held_ua = held_a*1e6
let startup_10us_pct = 100*(at_10us_a - held_a)/held_a
let deviation = abs(v(isense) - held_a)/held_a
meas tran enter_band when deviation=0.005 cross=last
let startup_settle_us = enter_band*1e6
print held_ua startup_10us_pct startup_settle_us

* RELEASE
meas tran released_a find v(isense) at=80u
meas tran gate_released_v find v(hold) at=80u
meas tran gate_held_v find v(hold) at=60u
meas tran s_v find v(xcore.s) at=80u
let error_pct = 100*(released_a - held_a)/held_a
let gate_step_uv = (gate_released_v - gate_held_v)*1e6
let s_offset_mv = (s_v - 2.0)*1000
print error_pct gate_step_uv s_offset_mv
.endc
.end
