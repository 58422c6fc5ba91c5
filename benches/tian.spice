* TIAN'S DOUBLE INJECTION
* Included inside a .control block. The break is a 0 V source tian_voltage from node tian_driver to
* node tian_load, with a current source tian_current into tian_load, both at AC 0 beforehand. With
* the voltage return Tv = -v(driver)/v(load) of the first run and the driver's share iy of the
* injected current in the second, Middlebrook's combination T = (Tv Ti - 1)/(Tv + Ti + 2) with
* Ti = -iy/(iy + 1) is written without the division by iy + 1, which vanishes where the driver is
* stiff. The loop gain goes to tian_file as frequency, real and imaginary parts.
alter $tian_voltage ac = 1
ac $tian_sweep
set tian_plot = $curplot
let returned = -v($tian_driver)/v($tian_load)
alter $tian_voltage ac = 0
alter $tian_current ac = 1
ac $tian_sweep
let driven = -i($tian_voltage)
let voltage_gain = {$tian_plot}.returned
let loop_gain = -(voltage_gain*driven + driven + 1)/(voltage_gain*driven + voltage_gain + driven + 2)
wrdata $tian_file loop_gain
alter $tian_current ac = 0
