* cobias_core bias-current noise, loop closed and reset held, 400 uA into 1.4 kOhm
.include ../../circuits/cobias_core.spice
.param rs=1400 code=184 held=1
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
* often falls back to a transient. The inductor pins HOLD to VB in DC and is open at 1 kHz.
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

* .noise needs an input source with an AC value. Its input-referred figure is not used.
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k noisy=0

.control
* CODE FOR 400 UA UNDER RESET
let target = 400u
let best = 0
let step = 128
while step >= 1
  let trial = best + step
  alterparam code = $&trial
  reset
  op
  if v(isense) <= target
    let best = trial
  end
  let step = step/2
end
alterparam code = $&best
reset
op
let miss = abs(v(isense) - target)
set miss_below = $&miss
if best < 255
  let trial = best + 1
  alterparam code = $&trial
  reset
  op
  if abs(v(isense) - target) < $miss_below
    let best = trial
  end
end
alterparam code = $&best
let code = best
print code

* HELD, THEN RELEASED
* The kit gives the fully-on switch a negative thermal noise power, which voids the held total,
* so the held figure is summed from every other device's own term. The released sum, with the
* switch added back, must match ngspice's own total, which shows that no device is missing.
foreach state 1 0
  alterparam held = $state
  reset
  op
  let bias_now = v(isense)*1e6
  set bias_ua = $&bias_now
  noise v(isense) vnoise_in dec 1 1k 10k 1
  setplot previous

  let mcs = 0*onoise_spectrum
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let term = "onoise.m.xcore.xmcs{$unit}.msky130_fd_pr__pfet_g5v0d10v5"
    let mcs = mcs + term^2
    let term = "onoise.m.xcore.xmcc{$unit}.msky130_fd_pr__pfet_g5v0d10v5"
    let mcs = mcs + term^2
  end
  let opamp = 0*onoise_spectrum
  foreach part xm1 xm2 xm1c xm2c xmt xm6 xmnb xmdp1 xmdp2 xmdp3
    let term = "onoise.m.xcore.xopamp.{$part}.msky130_fd_pr__nfet_g5v0d10v5"
    let opamp = opamp + term^2
  end
  foreach part xm3 xm4 xm3c xm4c xm5 xmbc xmd xmcl
    let term = "onoise.m.xcore.xopamp.{$part}.msky130_fd_pr__pfet_g5v0d10v5"
    let opamp = opamp + term^2
  end
  let rp = "onoise.m.xcore.xrp.xma.msky130_fd_pr__pfet_g5v0d10v5"^2 + "onoise.m.xcore.xrp.xmb.msky130_fd_pr__pfet_g5v0d10v5"^2
  let replica = "onoise.m.xcore.xmrep.msky130_fd_pr__pfet_g5v0d10v5"^2 + "onoise.m.xcore.xmrepc.msky130_fd_pr__pfet_g5v0d10v5"^2
  let rfb = onoise_r.xcore.xrfb.x0.rbody^2 + onoise_r.xcore.xrfb.x0.rhead^2
  let bench = onoise_rvref^2 + onoise_rrst^2
  foreach part xmb1 xmb2 xmb3 xmb4
    let term = "onoise.m.{$part}.msky130_fd_pr__nfet_g5v0d10v5"
    let bench = bench + term^2
  end
  let power = mcs + opamp + rp + replica + rfb + bench

  if $state = 1
    let held_ua = $bias_ua
    let held_1k_pa = sqrt(power[0])*1e12
    let held_10k_pa = sqrt(power[1])*1e12
    let held_opamp_10k_pa = sqrt(opamp[1])*1e12
    let held_replica_10k_pa = sqrt(replica[1])*1e12
    let held_mcs_10k_pa = sqrt(mcs[1])*1e12
    print held_ua held_1k_pa held_10k_pa held_opamp_10k_pa held_replica_10k_pa held_mcs_10k_pa
    set held_10k = $&held_10k_pa
  else
    let switch = "onoise.m.xsw.msky130_fd_pr__nfet_g5v0d10v5"^2
    let coverage = sqrt((power[1] + switch[1])/onoise_spectrum[1]^2)
    let ibias_ua = $bias_ua
    let in_1k_pa = onoise_spectrum[0]*1e12
    let in_10k_pa = onoise_spectrum[1]*1e12
    let rfb_10k_pa = sqrt(rfb[1])*1e12
    let mcs_10k_pa = sqrt(mcs[1])*1e12
    let opamp_10k_pa = sqrt(opamp[1])*1e12
    let rp_10k_pa = sqrt(rp[1])*1e12
    let replica_10k_pa = sqrt(replica[1])*1e12
    print ibias_ua in_1k_pa in_10k_pa rfb_10k_pa mcs_10k_pa opamp_10k_pa rp_10k_pa replica_10k_pa coverage
    if abs(coverage - 1) > 0.01
      echo "Error: the per-device terms cover $&coverage of the released total"
    end
    let reset_ratio = $held_10k/in_10k_pa
    print reset_ratio
  end
end
.endc
.end
