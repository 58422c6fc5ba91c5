* cobias code step: 1.05 kOhm released at code 48, stepped to 184 under the shortest RESET pulse
.include ../circuits/cobias.spice
.include harness.spice
.param rs=1050 code=48 code2=184 tstep=40u held=1
.csparam rs_value={rs}

* RESET rises with the code change and is held for the 50 us minimum. The current 20 us after
* release is compared with the settled operating point at the new code, because CAC keeps any
* error left at release for seconds.
VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 pwl(0 {held} 1u {held} 1.001u 0 40u 0 40.001u 1 90u 1 90.001u 0)
XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code2} tstep={tstep} rs={rs}

* Gear integration: the trapezoidal rule rings on the stiff gate and VB nodes after release.
.option method=gear
.tran 10n 110u
.control
run
meas tran before find v(isense) at=39u
meas tran after find v(isense) at=110u
set tran_plot = $curplot
set rails_path = xh.xdut.xopen
set rails_vddh = vddh
.include rails.spice

alterparam code = 184
reset
op
let settled = v(isense)
let error_mv = ({$tran_plot}.after - settled)*rs_value*1000
let before_ua = {$tran_plot}.before*1e6
let settled_ua = settled*1e6
print before_ua settled_ua error_mv
.endc
