* cobias_ls static outputs under a 10 MHz square wave on the logic supply
.include ../../circuits/cobias_ls.spice

* SUPPLIES
* 100 mV peak to peak about the nominal supply, 1 ns edges, starting at 300 ns.
VH vddh 0 {vdd}
VL vddl 0 pulse({vddl-0.05} {vddl+0.05} 300n 1n 1n 49n 100n)

* PIN DRIVERS
* The high input follows the logic supply, ripple included, as a VDDL-referred pin driver does.
Bhigh pin_high 0 V=v(vddl)
Rhigh pin_high in_high 100
Vlow pin_low 0 0
Rlow pin_low in_low 100

* BLOCKS AND LOADS
XHIGH vddh vddl 0 in_high out_high outb_high cobias_ls
XLOW vddh vddl 0 in_low out_low outb_low cobias_ls
Cout_high out_high 0 20f
Coutb_high outb_high 0 20f
Cout_low out_low 0 20f
Coutb_low outb_low 0 20f

.control
tran 0.02n 800n

* QUIET LEVELS
meas tran quiet_out_high avg v(out_high) from=250n to=299n
meas tran quiet_outb_high avg v(outb_high) from=250n to=299n
meas tran quiet_out_low avg v(out_low) from=250n to=299n
meas tran quiet_outb_low avg v(outb_low) from=250n to=299n

* PEAK DISTURBANCE
meas tran top_out_high max v(out_high) from=300n to=800n
meas tran bottom_out_high min v(out_high) from=300n to=800n
meas tran top_outb_high max v(outb_high) from=300n to=800n
meas tran bottom_outb_high min v(outb_high) from=300n to=800n
meas tran top_out_low max v(out_low) from=300n to=800n
meas tran bottom_out_low min v(out_low) from=300n to=800n
meas tran top_outb_low max v(outb_low) from=300n to=800n
meas tran bottom_outb_low min v(outb_low) from=300n to=800n
let ripple_out_high_mv = 1e3*max(vecmax(top_out_high - quiet_out_high), vecmax(quiet_out_high - bottom_out_high))
let ripple_outb_high_mv = 1e3*max(vecmax(top_outb_high - quiet_outb_high), vecmax(quiet_outb_high - bottom_outb_high))
let ripple_out_low_mv = 1e3*max(vecmax(top_out_low - quiet_out_low), vecmax(quiet_out_low - bottom_out_low))
let ripple_outb_low_mv = 1e3*max(vecmax(top_outb_low - quiet_outb_low), vecmax(quiet_outb_low - bottom_outb_low))
print ripple_out_high_mv ripple_outb_high_mv ripple_out_low_mv ripple_outb_low_mv
.endc
.end
