* cobias logic-supply rejection: 100 mV, 10 MHz square with 1 ns edges on VDDL, released
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1400 code=184
.option reltol=1e-5 abstol=1e-13

* VDDL steps 100 mV about its level, starting 20 us after release. The TRIM and RESET levels
* follow it, as they would from a tester on the same supply.
VDDH vddh 0 {vdd}
VDDL vddl 0 pulse({vddl-0.05} {vddl+0.05} 20u 1n 1n 49n 100n)
Vrstctl rstctl 0 pwl(0 1 1u 1 1.001u 0)
XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code} rs={rs}

* Gear integration: the trapezoidal rule rings on the stiff gate and VB nodes after release.
.option method=gear
.tran 1n 24u 0 5n
.control
run
meas tran quiet avg v(isense) from=15u to=19.9u
set peak_vector = v(isense)
set peak_base = quiet
set peak_from = 20u
set peak_to = 24u
.include peak.spice
let di_ua = peak_value*1e6
let ibias_ua = quiet*1e6
print ibias_ua di_ua
set rails_path = xh.xdut.xopen
set rails_vddh = vddh
.include rails.spice
.endc
