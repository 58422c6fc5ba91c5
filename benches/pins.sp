* cobias missing pins: IREF open, VREF open and IREF arriving late, 1 ms after a 10 us supply ramp
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1400 code=184

* Copy a has no IREF, copy b has VREF open, and copy c gets IREF 1.05 ms after VDDH. Each is
* powered up from 0 V with RESET asserted and released at 100 us, as a tester would do before
* reading the current. Copy c is reset again for 50 us once IREF is there, to show it recovers.
VDDH vddh 0 pwl(0 0 1u 0 11u {vdd})
VDDL vddl 0 pwl(0 0 1u 0 11u {vddl})
Vrstctl rstctl 0 pwl(0 1 100u 1 100.001u 0)
Vrstctl_c rstctl_c 0 pwl(0 1 100u 1 100.001u 0 1.06m 0 1.060001m 1 1.11m 1 1.110001m 0)
XA vddh vddl rstctl iout_a isense_a cobias_tester code={code} code2={code} rs={rs} iref=0
XB vddh vddl rstctl iout_b isense_b cobias_tester code={code} code2={code} rs={rs} rvref=1e12
XC vddh vddl rstctl_c iout_c isense_c cobias_tester code={code} code2={code} rs={rs} iref=0
Ilate 0 xc.iref pwl(0 0 1.05m 0 1.051m 10u)

* Gear integration: the trapezoidal rule rings on the stiff gate and VB nodes after release.
.option method=gear
.tran 1u 1.13m
.control
run

* SENSOR CURRENT WITHOUT A PIN
* Taken over the millisecond after the ramp ends. During the ramp the gate falls with VB and
* couples a brief displacement current through the sensor, which is reported apart.
set peak_base = 0
set peak_from = 11u
set peak_to = 1.011m
set peak_vector = v(isense_a)
.include peak.spice
let iref_absent_ua = peak_value*1e6
set peak_vector = v(isense_b)
.include peak.spice
let vref_open_ua = peak_value*1e6
set peak_vector = v(isense_c)
set peak_to = 1.05m
.include peak.spice
let iref_late_ua = peak_value*1e6
let iref_open_ua = max(iref_absent_ua, iref_late_ua)
set peak_from = 0
set peak_to = 11u
set peak_vector = v(isense_a)
.include peak.spice
let ramp_ua = peak_value*1e6
set peak_vector = v(isense_b)
.include peak.spice
let ramp_ua = max(ramp_ua, peak_value*1e6)

* OUTPUT STAGE DURING THE RAMP
meas tran ramp_opout_a max v(xa.xdut.opout) from=0 to=20u
meas tran ramp_opout_b max v(xb.xdut.opout) from=0 to=20u
meas tran final_opout_a find v(xa.xdut.opout) at=1.011m
let ramp_opout_v = max(ramp_opout_a, ramp_opout_b)

* RECOVERY ONCE IREF ARRIVES
meas tran recovered find v(isense_c) at=1.13m
let recovered_ua = recovered*1e6
print iref_absent_ua iref_late_ua ramp_ua ramp_opout_v final_opout_a recovered_ua
print iref_open_ua vref_open_ua
set rails_path = xc.xdut.xopen
set rails_vddh = vddh
.include rails.spice
.endc
