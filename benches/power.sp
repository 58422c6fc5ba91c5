* cobias overhead power at 400 uA into 1.4 kOhm, released
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1400 code=184

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 pwl(0 1 1u 1 1.001u 0)
XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code} rs={rs}

* The sensor current comes from VDDH through the op-amp's output stage, so it is taken out.
* Gear integration: the trapezoidal rule rings on the stiff gate and VB nodes after release.
.option method=gear
.tran 10n 40u
.control
run
meas tran vddh_current avg i(vddh) from=30u to=40u
meas tran vddl_current avg i(vddl) from=30u to=40u
meas tran sensor_current avg v(isense) from=30u to=40u
meas tran vddh_volts avg v(vddh) from=30u to=40u
meas tran vddl_volts avg v(vddl) from=30u to=40u
let overhead_mw = ((-vddh_current - sensor_current)*vddh_volts - vddl_current*vddl_volts)*1000
let vddh_ua = -vddh_current*1e6
let vddl_ua = -vddl_current*1e6
let ibias_ua = sensor_current*1e6
print ibias_ua vddh_ua vddl_ua overhead_mw
set rails_path = xh.xdut.xopen
set rails_vddh = vddh
.include rails.spice
.endc
