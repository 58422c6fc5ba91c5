* cobias reset release: current 20 us after release against its held value, both supply orders
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1400 code=120

* Copy a powers VDDH first and copy b VDDL first, each from 0 V with RESET asserted. RESET
* follows VDDL, so it is only asserted once VDDL is up. It is released 50 us after the later
* supply settles, and the held current is read just before release.
VDDH_A vddh_a 0 pwl(0 0 1u 0 11u {vdd})
VDDL_A vddl_a 0 pwl(0 0 21u 0 31u {vddl})
VDDH_B vddh_b 0 pwl(0 0 21u 0 31u {vdd})
VDDL_B vddl_b 0 pwl(0 0 1u 0 11u {vddl})
Vrstctl rstctl 0 pwl(0 1 81u 1 81.001u 0)
XA vddh_a vddl_a rstctl iout_a isense_a cobias_tester code={code} code2={code} rs={rs}
XB vddh_b vddl_b rstctl iout_b isense_b cobias_tester code={code} code2={code} rs={rs}

* Gear integration: the trapezoidal rule rings on the stiff gate and VB nodes after release.
.option method=gear
.tran 10n 102u
.control
run
meas tran held_a find v(isense_a) at=80.9u
meas tran held_b find v(isense_b) at=80.9u
meas tran after_a find v(isense_a) at=101u
meas tran after_b find v(isense_b) at=101u
meas tran gate_a find v(xa.xdut.gate) at=80.9u
meas tran vb_a find v(xa.xdut.xopen.vb) at=80.9u
meas tran gate_b find v(xb.xdut.gate) at=80.9u
meas tran vb_b find v(xb.xdut.xopen.vb) at=80.9u
let held_ua_a = held_a*1e6
let held_ua_b = held_b*1e6
let dgate_mv_a = (gate_a - vb_a)*1000
let dgate_mv_b = (gate_b - vb_b)*1000
print held_ua_a held_ua_b dgate_mv_a dgate_mv_b
let error_pct = (after_a - held_a)/held_a*100
print error_pct
let error_pct = (after_b - held_b)/held_b*100
print error_pct
set rails_path = xa.xdut.xopen
set rails_vddh = vddh_a
.include rails.spice
set rails_path = xb.xdut.xopen
set rails_vddh = vddh_b
.include rails.spice
.endc
