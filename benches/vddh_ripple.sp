* cobias supply rejection: 100 mV, 10 kHz sine on VDDH, 400 uA into 1.4 kOhm, released
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1400 code=184
.option reltol=1e-5 abstol=1e-13

* The ripple starts 40 us after release and is read over three periods after the first.
VDDH vddh 0 sin({vdd} 0.1 10k 40u)
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 pwl(0 1 1u 1 1.001u 0)
XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code} rs={rs}

* Gear integration: the trapezoidal rule rings on the stiff gate and VB nodes after release.
.option method=gear
.tran 50n 440u 0 200n
.control
run
meas tran quiet avg v(isense) from=20u to=40u
set peak_vector = v(isense)
set peak_base = quiet
set peak_from = 140u
set peak_to = 440u
.include peak.spice
let di_ua = peak_value*1e6
let ibias_ua = quiet*1e6
print ibias_ua di_ua
set rails_path = xh.xdut.xopen
set rails_vddh = vddh
.include rails.spice
.endc
