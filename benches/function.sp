* cobias function: power-up and release at codes 0 and 255 into 1.4 kOhm
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1400 code=0 code2=255 tstep=101u

* Supplies ramp together from 0 V. RESET is held 50 us after they settle and after the code
* change, as the sequence requires, and each current is read 20 us after release.
VDDH vddh 0 pwl(0 0 1u 0 11u {vdd})
VDDL vddl 0 pwl(0 0 1u 0 11u {vddl})
Vrstctl rstctl 0 pwl(0 1 61u 1 61.001u 0 100u 0 100.001u 1 151u 1 151.001u 0)
XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code2} tstep={tstep} rs={rs}

* Gear integration: the trapezoidal rule rings on the stiff gate and VB nodes after release.
.option method=gear
.tran 10n 172u
.control
run
meas tran imin find v(isense) at=81u
meas tran imax find v(isense) at=171u
let imin_ua = imin*1e6
let imax_ua = imax*1e6
print imin_ua imax_ua
set rails_path = xh.xdut.xopen
set rails_vddh = vddh
.include rails.spice
.endc
