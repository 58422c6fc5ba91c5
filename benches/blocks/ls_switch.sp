* cobias_ls switching delay, output levels and idle current
.include ../../circuits/cobias_ls.spice

* SUPPLIES
VH vddh 0 {vdd}
VL vddl 0 {vddl}

* PIN DRIVER
Vctl ctl 0 pulse(0 1 200n 1n 1n 499n 1u)
Bpin pin 0 V=v(vddl)*v(ctl)
Rpin pin in 100

* BLOCK AND LOADS
XLS vddh vddl 0 in out outb cobias_ls
Cout out 0 20f ; DAC switch gate and wiring
Coutb outb 0 20f

.control
tran 0.05n 1u
let vh = v(vddh)[0]
let half_high = vh/2
let half_low = v(vddl)[0]/2
let rail_high = 0.99*vh
let rail_low = 0.01*vh

* DELAYS
meas tran rise_time trig v(in) val=$&half_low rise=1 targ v(out) val=$&half_high rise=1
meas tran fall_time trig v(in) val=$&half_low fall=1 targ v(out) val=$&half_high fall=1
meas tran outb_rise_time trig v(in) val=$&half_low fall=1 targ v(outb) val=$&half_high rise=1
meas tran outb_fall_time trig v(in) val=$&half_low rise=1 targ v(outb) val=$&half_high fall=1
meas tran rise_rail_time trig v(in) val=$&half_low rise=1 targ v(out) val=$&rail_high rise=1
meas tran fall_rail_time trig v(in) val=$&half_low fall=1 targ v(out) val=$&rail_low fall=1
let delay_rise_ns = rise_time*1e9
let delay_fall_ns = fall_time*1e9
let outb_delay_rise_ns = outb_rise_time*1e9
let outb_delay_fall_ns = outb_fall_time*1e9
let settle_rise_ns = rise_rail_time*1e9
let settle_fall_ns = fall_rail_time*1e9

* LEVELS
meas tran out_high_v find v(out) at=690n
meas tran outb_low_v find v(outb) at=690n
meas tran out_low_v find v(out) at=990n
meas tran outb_high_v find v(outb) at=990n

* IDLE CURRENT
* Taken from the transient, so that a latch left metastable by the operating point would show.
meas tran ivddh_low avg i(VH) from=100n to=190n
meas tran ivddl_low avg i(VL) from=100n to=190n
meas tran ivddh_high avg i(VH) from=600n to=690n
meas tran ivddl_high avg i(VL) from=600n to=690n
let istatic_vddh_low_na = -ivddh_low*1e9
let istatic_vddl_low_na = -ivddl_low*1e9
let istatic_vddh_high_na = -ivddh_high*1e9
let istatic_vddl_high_na = -ivddl_high*1e9

* FIGURES
print delay_rise_ns delay_fall_ns outb_delay_rise_ns outb_delay_fall_ns settle_rise_ns settle_fall_ns
print istatic_vddh_low_na istatic_vddl_low_na istatic_vddh_high_na istatic_vddl_high_na
.endc
.end
