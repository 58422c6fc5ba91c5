* cobias model parameters at one operating point: the gate loop closed and opened at its ports
.include ../../circuits/cobias.spice
.include ../harness.spice
.include tester.spice
.param rs=1400 held=1 code=184 target=400u spectrum=1
.csparam target_value={target}
.csparam with_noise={spectrum}

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 {held}
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k noisy=0
XH vddh vddl rstctl iout isense opout fb gate hold vref vref_pin model_tester code={code} rs={rs}

* VREF DRIVE
* The op-amp's input noise sits in series with its non-inverting input, which is VREF.
Vref_drive vref vref_pin dc 0 ac 0

* BREAK PAIRS
* Tian's sources at both pairs, as in the loop bench. Rbreak closes the gate pair and is raised to
* 1e30 Ohm to open it, while Lbreak keeps HOLD and GATE at one DC level. Cground, zero while the loop
* is closed, becomes 1 F to hold the gate at AC ground or to drive it from Vgate_drive.
Vtia fb opout dc 0 ac 0
Itia 0 fb dc 0 ac 0
Vgate gate gate_break dc 0 ac 0
Igate 0 gate dc 0 ac 0
Rbreak gate_break hold 1m noisy=0
Lbreak gate hold 1e30
Cground gate gate_drive 0
Vgate_drive gate_drive 0 dc 0 ac 0
Ihold 0 hold dc 0 ac 0
Cdrain iout 0 0

* DC ANCHOR
* With RESET low the gate hangs on the pseudo-resistor, which ngspice cannot resolve, so this
* inductor holds HOLD at VB at DC, where every junction on HOLD is at zero bias, and is open at
* every frequency analysed here (as in the noise and loop benches).
Lanchor hold xh.xdut.vb 1e30

* The option must be a card: set in .control it does not reach the devices.
.option gmin=1e-16

.control
let search_target = target_value
.include ../search.spice
let code = search_code
print code

* RELEASED POINT
alterparam held = 0
reset
op
let current_ua = v(isense)*1e6
let dgate_mv = (v(gate) - v(xh.xdut.vb))*1000
let fb_v = v(fb)
let gate_v = v(gate)
print current_ua dgate_mv fb_v gate_v
set rails_path = xh.xdut
set rails_vddh = vddh
.include ../rails.spice

* CLOSED LOOP
set tian_sweep = "dec 10 1e-3 1e8"
set tian_voltage = vgate
set tian_current = igate
set tian_driver = hold
set tian_load = gate
set tian_file = gate_closed.txt
.include ../tian.spice
set tian_voltage = vtia
set tian_current = itia
set tian_driver = opout
set tian_load = fb
set tian_file = tia_closed.txt
.include ../tian.spice
alter vref_drive ac = 1
ac dec 10 1e-3 1e8
wrdata vref_closed.txt v(isense)
alter vref_drive ac = 0

* GATE HELD
* The pair is opened and the gate held at AC ground, so that the TIA loop alone is closed.
alter rbreak = 1e30
alter cground = 1
set tian_file = tia_held.txt
.include ../tian.spice
alter vref_drive ac = 1
ac dec 10 1e-3 1e8
wrdata vref_held.txt v(isense)
alter vref_drive ac = 0
alter vgate_drive ac = 1
ac dec 10 1e-3 1e8
wrdata gate_drive.txt v(isense) v(fb)
alter vgate_drive ac = 0

if with_noise > 0
  set filetype=ascii
  noise v(isense) vnoise_in dec 10 10 1e6 1
  setplot previous
  write held.raw
  set filetype=binary
end

* PORT CAPACITANCES
* With the pair open and the gate free, a current into GATE sees the whole gate load, and one into
* HOLD sees CAC to FB. Cdrain then holds IOUT at AC ground, which takes the Miller part of Cgd away.
alter cground = 0
alter igate ac = 1
ac dec 10 1e-3 1e8
wrdata gate_port.txt v(gate) v(isense)
alter cdrain = 1
ac dec 10 1e-3 1e8
wrdata gate_port_drain_held.txt v(gate)
alter cdrain = 0
alter igate ac = 0
alter ihold ac = 1
ac dec 10 1e-3 1e8
wrdata hold_port.txt v(hold) v(fb)
alter ihold ac = 0
.endc
.end
