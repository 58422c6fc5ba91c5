* cobias_core TIA and gate loop margins, Tian double injection, reset released (or held)
.include ../../circuits/cobias_core.spice
.param rs=1050 code=184 held=0
.param tia_v=0 tia_i=0 gate_v=0 gate_i=0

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

* LOOP BREAKS
* Each probe is a series source from the driving side to the loaded side, with a current
* source into the driving side. Both are shorts in DC, so the operating point is the macro's.
Vtia fb opout dc 0 ac {tia_v}
Itia 0 opout dc 0 ac {tia_i}
Vgate gate hold dc 0 ac {gate_v}
Igate 0 hold dc 0 ac {gate_i}

.control
op
let ibias_ua = v(isense)*1e6
let opout_v = v(opout)
let rfb_ohm = (v(opout) - v(xcore.s))/(-i(vtia))
let gm_rfb = 16*@m.xcore.xmcs1.msky130_fd_pr__pfet_g5v0d10v5[gm]*rfb_ohm
print ibias_ua opout_v rfb_ohm gm_rfb

* FOUR INJECTION RUNS
alterparam tia_v=1
reset
ac dec 20 1e-10 1e9
alterparam tia_v=0
alterparam tia_i=1
reset
ac dec 20 1e-10 1e9
alterparam tia_i=0
alterparam gate_v=1
reset
ac dec 20 1e-10 1e9
alterparam gate_v=0
alterparam gate_i=1
reset
ac dec 20 1e-10 1e9

* LOOP GAINS
* Middlebrook's combination (Tv Ti - 1)/(Tv + Ti + 2) of the voltage and current return ratios
* at one point, which is Tian's result. With the probe current p taken from the driving side to
* the loaded side, Ti = (1 - p)/p, and the form below is the same ratio multiplied through by p
* so that it never divides by a probe current that underflows to zero.
let tv = -ac1.v(opout)/ac1.v(fb)
let probe = -ac2.i(vtia)
let gain_tia = (tv*(1 - probe) - probe)/((tv + 1)*probe + 1)
let tv = -ac3.v(hold)/ac3.v(gate)
let probe = -i(vgate)
let gain_gate = (tv*(1 - probe) - probe)/((tv + 1)*probe + 1)
let loop_freq = real(frequency)
let loop_points = length(loop_freq)
let gate_mag = mag(gain_gate)
meas ac gate_gain_10k find gate_mag at=10k

* MARGIN OVER EVERY UNITY CROSSING
* The margin is the distance of the phase from +-180 degrees, taken at each crossing by
* interpolating in log frequency, and the smallest one is kept.
foreach loop tia gate
  let loop_mag = mag(gain_$loop)
  let loop_margin = 180 - abs(ph(gain_$loop)*180/pi)
  let margin_min = 1000
  let crossings = 0
  let k = 1
  while k < loop_points
    let below = loop_mag[k-1] - 1
    let above = loop_mag[k] - 1
    if below*above <= 0 and below <> above
      let share = ln(loop_mag[k-1])/(ln(loop_mag[k-1]) - ln(loop_mag[k]))
      let cross_hz = exp(ln(loop_freq[k-1]) + share*(ln(loop_freq[k]) - ln(loop_freq[k-1])))
      let cross_deg = loop_margin[k-1] + share*(loop_margin[k] - loop_margin[k-1])
      echo "cross_{$loop}_hz = $&cross_hz"
      echo "cross_{$loop}_deg = $&cross_deg"
      if cross_deg < margin_min
        let margin_min = cross_deg
      end
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  if crossings = 0
    echo "Error: the $loop loop gain never crosses unity"
  end
  let start_mag = loop_mag[0]
  echo "start_{$loop}_mag = $&start_mag"
  echo "pm_{$loop}_deg = $&margin_min"
end
.endc
.end
