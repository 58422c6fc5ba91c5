* cobias_ls switching delay, output levels, idle current and device stress at the edges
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

* EDGE STRESS
* The lightest loads in the macro (a trim bit and its unused complement) and a 0.1 ns pin edge.
Vfast fast 0 pulse(0 1 200n 0.1n 0.1n 499n 1u)
Bfastpin fastpin 0 V=v(vddl)*v(fast)
Rfastpin fastpin ein 100
XE vddh vddl 0 ein eout eoutb cobias_ls
Ceout eout 0 10f
Ceoutb eoutb 0 2f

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

* STRESS
* Gate against the lower end of the channel for the 5 V nfets and the upper end for the pfets,
* so that an output pushed past a rail counts against the device it gates.
let e_out = v(eout)
let e_outb = v(eoutb)
let e_vp = v(xe.vp)
let e_inf = v(xe.inf)
let e_inb = v(xe.inb)
let e_vl = v(vddl)
let e_vh = v(vddh)
let low_out = e_out*(e_out lt 0)
let low_outb = e_outb*(e_outb lt 0)
let high_p1 = e_vp*(e_vp ge e_outb) + e_outb*(e_outb gt e_vp)
let high_p2 = e_vp*(e_vp ge e_out) + e_out*(e_out gt e_vp)
let vgs_mn1 = vecmax(e_inf - low_outb)
let vgs_mn2 = vecmax(e_inb - low_out)
let vgs_mk1 = vecmax(e_out - low_outb)
let vgs_mk2 = vecmax(e_outb - low_out)
let vgs_mp1 = vecmax(high_p1 - e_out)
let vgs_mp2 = vecmax(high_p2 - e_outb)
let ls_vgs_max_v = max(max(max(vgs_mn1, vgs_mn2), max(vgs_mk1, vgs_mk2)), max(vgs_mp1, vgs_mp2))

* JUNCTIONS
* Every nfet body is on VSS, the 5 V pfet wells on VDDH and the 1.8 V pfet well on VDDL.
let ls_undershoot_v = -min(min(vecmin(e_out), vecmin(e_outb)), 0)
let below_vss = -min(min(vecmin(e_inf), vecmin(e_inb)), -ls_undershoot_v)
let above_vddh = max(max(vecmax(e_out - e_vh), vecmax(e_outb - e_vh)), vecmax(e_vp - e_vh))
let above_vddl = max(vecmax(e_inb - e_vl), vecmax(e_inf - e_vl))
let ls_forward_v = max(max(below_vss, above_vddh), above_vddl)

* FIGURES
print delay_rise_ns delay_fall_ns outb_delay_rise_ns outb_delay_fall_ns settle_rise_ns settle_fall_ns
print istatic_vddh_low_na istatic_vddl_low_na istatic_vddh_high_na istatic_vddl_high_na
print ls_vgs_max_v ls_undershoot_v ls_forward_v
.endc
.end
