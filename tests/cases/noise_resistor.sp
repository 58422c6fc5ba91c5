* noise path: a lone resistor feeding the sensor read-out of the benches
.param rs=1m rload=3k noisy=1
Vsupply supply 0 dc 1 ac 1
Rload supply iout {rload} noisy={noisy}
.include ../../benches/sensor.spice

.control
set filetype=ascii
noise v(isense) vsupply dec 1 1k 10k 1
setplot previous
let in_pa = onoise_spectrum[1]*1e12
print in_pa
write released.raw
.endc
