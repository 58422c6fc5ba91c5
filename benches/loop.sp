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
* load side. The TIA break (OPOUT to FB) opens every loop, and the gate break (HOLD to GATE)
* leaves the TIA loop closed. With the voltage gain Tv = -v(driver)/v(load) of the first run and
* the driver's share iy of the injected current in the second, Middlebrook's combination
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = -iy/(iy + 1) is written without the division by
* iy + 1, which vanishes where the driver is stiff.
Vtia fb opout dc 0 ac 0
Itia 0 fb dc 0 ac 0
Vgate gate hold dc 0 ac 0
Igate 0 gate dc 0 ac 0
XH vddh vddl rstctl iout isense opout fb gate hold cobias_tester_open code={code} rs={rs}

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
let dgate_mv = (v(gate) - v(xh.xdut.vb))*1000
print dgate_mv
set rails_path = xh.xdut
set rails_vddh = vddh
.include rails.spice

* TIA LOOP
alter vtia ac = 1
ac dec 20 1e-8 1e9
set voltage_plot = $curplot
let returned = -v(opout)/v(fb)
alter vtia ac = 0
alter itia ac = 1
ac dec 20 1e-8 1e9
let driven = -i(vtia)
let voltage_gain = {$voltage_plot}.returned
let loop_gain = -(voltage_gain*driven + driven + 1)/(voltage_gain*driven + voltage_gain + driven + 2)
wrdata loop_tia.txt loop_gain
alter itia ac = 0

* GATE LOOP
alter vgate ac = 1
ac dec 20 1e-8 1e9
set voltage_plot = $curplot
let returned = -v(hold)/v(gate)
alter vgate ac = 0
alter igate ac = 1
ac dec 20 1e-8 1e9
let driven = -i(vgate)
let voltage_gain = {$voltage_plot}.returned
let loop_gain = -(voltage_gain*driven + driven + 1)/(voltage_gain*driven + voltage_gain + driven + 2)
wrdata loop_gate.txt loop_gain
.endc
