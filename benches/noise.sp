* cobias bias-current noise, loop closed, 400 uA into 1.4 kOhm
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1400 held=1 code=184 decade_points=1 start_hz=1k stop_hz=10k
.csparam decade_points={decade_points}
.csparam start_hz={start_hz}
.csparam stop_hz={stop_hz}

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 {held}

* .noise needs an input source with an AC value; its input-referred figure is not used.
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
let search_target = 400u
.include search.spice
let code = search_code
print code

* RELEASED POINT
alterparam held = 0
reset
op
let ibias_ua = v(isense)*1e6
* Zero by the anchor at DC; printed to show the released point.
let dgate_mv = (v(xh.xdut.gate) - v(xh.xdut.xopen.vb))*1000
print ibias_ua dgate_mv
set rails_path = xh.xdut.xopen
set rails_vddh = vddh
.include rails.spice

* The post script sums the per-device terms and checks them against the total.
set filetype=ascii
noise v(isense) vnoise_in dec $&decade_points $&start_hz $&stop_hz 1
setplot previous
write released.raw
.endc
