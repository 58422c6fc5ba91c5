* cobias_ls power-up from 0 V in both supply orders
.include ../../circuits/cobias_ls.spice

* SUPPLIES
* Each order has its own pair of 10 us ramps, 10 us apart.
VH_A vddh_a 0 pwl(0 0 1u 0 11u {vdd})
VL_A vddl_a 0 pwl(0 0 21u 0 31u {vddl})
VL_B vddl_b 0 pwl(0 0 1u 0 11u {vddl})
VH_B vddh_b 0 pwl(0 0 21u 0 31u {vdd})

* PIN DRIVERS
Bhigh_a pin_high_a 0 V=v(vddl_a)
Rhigh_a pin_high_a in_high_a 100
Rlow_a 0 in_low_a 100
Bhigh_b pin_high_b 0 V=v(vddl_b)
Rhigh_b pin_high_b in_high_b 100
Rlow_b 0 in_low_b 100

* BLOCKS AND LOADS
XHIGH_A vddh_a vddl_a 0 in_high_a out_high_a outb_high_a cobias_ls
XLOW_A vddh_a vddl_a 0 in_low_a out_low_a outb_low_a cobias_ls
XHIGH_B vddh_b vddl_b 0 in_high_b out_high_b outb_high_b cobias_ls
XLOW_B vddh_b vddl_b 0 in_low_b out_low_b outb_low_b cobias_ls
Cout_high_a out_high_a 0 20f
Coutb_high_a outb_high_a 0 20f
Cout_low_a out_low_a 0 20f
Coutb_low_a outb_low_a 0 20f
Cout_high_b out_high_b 0 20f
Coutb_high_b outb_high_b 0 20f
Cout_low_b out_low_b 0 20f
Coutb_low_b outb_low_b 0 20f

.control
tran 2n 40u

* VDDH UP, VDDL STILL AT 0 V
meas tran vddl_last_waiting_out_v find v(out_low_a) at=20u
meas tran vddl_last_waiting_outb_v find v(outb_low_a) at=20u

* BOTH SUPPLIES UP
meas tran vddl_last_in_high_out_v find v(out_high_a) at=40u
meas tran vddl_last_in_high_outb_v find v(outb_high_a) at=40u
meas tran vddl_last_in_low_out_v find v(out_low_a) at=40u
meas tran vddl_last_in_low_outb_v find v(outb_low_a) at=40u
meas tran vddh_last_in_high_out_v find v(out_high_b) at=40u
meas tran vddh_last_in_high_outb_v find v(outb_high_b) at=40u
meas tran vddh_last_in_low_out_v find v(out_low_b) at=40u
meas tran vddh_last_in_low_outb_v find v(outb_low_b) at=40u

* IDLE CURRENT AFTER POWER-UP
* Each supply pair feeds two blocks, so the figures are halved to give one block.
meas tran ivddh_a avg i(VH_A) from=35u to=40u
meas tran ivddh_b avg i(VH_B) from=35u to=40u
let powerup_istatic_vddh_vddl_last_na = -ivddh_a*0.5e9
let powerup_istatic_vddh_vddh_last_na = -ivddh_b*0.5e9
print powerup_istatic_vddh_vddl_last_na powerup_istatic_vddh_vddh_last_na
.endc
.end
