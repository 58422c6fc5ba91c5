* cobias stability: Tian's double injection at both loop-break pairs, released, at the trimmed code
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1400 held=1 code=184
.csparam rs_value={rs}

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 {held}

* BREAK PAIRS
* Each pair is joined by a 0 V source in the loop's direction, with a current source into its
* load side (see tian.spice). The TIA break (OPOUT to FB) opens every loop, and the gate break
* (HOLD to GATE) leaves the TIA loop closed.
Vtia fb opout dc 0 ac 0
Itia 0 fb dc 0 ac 0
Vgate gate hold dc 0 ac 0
Igate 0 gate dc 0 ac 0
XH vddh vddl rstctl iout isense opout fb gate hold cobias_tester_open code={code} rs={rs}

* DC ANCHOR
* With RESET low the gate hangs on the pseudo-resistor (up to 1e17 Ohm at ss_cold), below what
* ngspice can resolve, and the released operating point fails or lands hundreds of millivolts
* off. Every junction on HOLD is at zero bias, so the gate's true DC level is VB. This inductor
* holds it there at DC and is open (above 1e22 Ohm) at every frequency analysed here. The
* trim bench, which looks for leakage on HOLD, uses a 10 s window resistor instead.
Lanchor hold xh.xdut.vb 1e30

* The released gate hangs on the pseudo-resistor, so gmin must sit far below its conductance.
* The option must be a card: set by the option command in .control it does not reach the devices.
.option gmin=1e-16

.control
let search_target = 0.42/rs_value
.include search.spice
let code = search_code
print code

* RELEASED POINT
alterparam held = 0
reset
op
* Zero by the anchor at DC; printed to show the released point.
let dgate_mv = (v(gate) - v(xh.xdut.vb))*1000
print dgate_mv
set rails_path = xh.xdut
set rails_vddh = vddh
.include rails.spice

* LOOP GAINS
set tian_sweep = "dec 20 1e-8 1e9"
set tian_voltage = vtia
set tian_current = itia
set tian_driver = opout
set tian_load = fb
set tian_file = loop_tia.txt
.include tian.spice
set tian_voltage = vgate
set tian_current = igate
set tian_driver = hold
set tian_load = gate
set tian_file = loop_gate.txt
.include tian.spice
.endc
