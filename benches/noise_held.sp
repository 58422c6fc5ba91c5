* cobias bias-current noise under reset against the closed loop, 400 uA into 1.4 kOhm
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1400 held=1 code=184 fixed=-1
.csparam fixed_code={fixed}

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 {held}
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k noisy=0
XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code} rs={rs}

* DC ANCHOR
* With RESET low the gate hangs on the pseudo-resistor (up to 1e17 Ohm at ss_cold), below what
* ngspice can resolve, and the released operating point fails or lands hundreds of millivolts
* off. Every junction on HOLD is at zero bias, so the gate's true DC level is VB. This inductor
* holds it there at DC and is open (above 1e22 Ohm) at every frequency analysed here. The
* trim bench, which looks for leakage on HOLD, uses a 10 s window resistor instead.
Lanchor xh.xdut.gate xh.xdut.xopen.vb 1e30

* The released gate hangs on the pseudo-resistor, so gmin must sit far below its conductance.
* The option must be a card: set by the option command in .control it does not reach the devices.
.option gmin=1e-16

.control
* A fixed code (0 to 255) skips the search, for runs by hand.
if fixed_code < 0
  let search_target = 400u
  .include search.spice
  let code = search_code
else
  alterparam code = $&fixed_code
  reset
  let code = fixed_code
end
print code
set filetype=ascii

* HELD
* The fully-on reset switch has negative thermal noise in the kit, so the held figure is summed
* from the per-device terms by the post script, with the switch's own term reported apart.
op
let ibias_held_ua = v(isense)*1e6
print ibias_held_ua
set rails_path = xh.xdut.xopen
set rails_vddh = vddh
.include rails.spice
noise v(isense) vnoise_in dec 1 1k 10k 1
setplot previous
write held.raw

* RELEASED
alterparam held = 0
reset
op
let ibias_released_ua = v(isense)*1e6
* Zero by the anchor at DC; printed to show the released point.
let dgate_mv = (v(xh.xdut.gate) - v(xh.xdut.xopen.vb))*1000
print ibias_released_ua dgate_mv
.include rails.spice
noise v(isense) vnoise_in dec 1 1k 10k 1
setplot previous
write released.raw
.endc
