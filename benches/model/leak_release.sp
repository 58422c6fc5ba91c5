* cobias sensor drift from a leak onto HOLD, released, at the trimmed code
.include ../../circuits/cobias.spice
.include ../harness.spice
.param rs=1050 held=1 code=175 leak=1f duration=200
.csparam rs_value={rs}
.csparam duration_value={duration}
.csparam step_value={duration/400}

* cobias.drift adds the tolerance options. ngspice's smallest step is 1e-11 of the largest, and the
* level shifters need steps near 2e-11 s at release, so the largest step is kept to duration/400.

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 pwl(0 {held} 1u {held} 1.001u 0)
XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code} rs={rs}

* LEAK
Ileak 0 xh.xdut.gate dc {leak}

.control
let search_target = 0.42/rs_value
.include ../search.spice
let code = search_code
print code

* RELEASED TRANSIENTS
* The same release from the held point, with the leak and then without it. No anchor holds the gate.
* Each is written out in full, because meas rounds what it keeps to seven digits.
set wr_singlescale
set wr_vecnames
tran 1m $&duration_value 0 $&step_value
let end_leak_s = time[length(time)-1]
print end_leak_s
if end_leak_s < duration_value*0.999999
  echo "Error: the transient with the leak ended at $&end_leak_s s"
  quit 1
end
wrdata leak_with.txt v(isense) v(xh.xdut.gate)
alter ileak dc = 0
tran 1m $&duration_value 0 $&step_value
let end_none_s = time[length(time)-1]
print end_none_s
if end_none_s < duration_value*0.999999
  echo "Error: the transient without the leak ended at $&end_none_s s"
  quit 1
end
wrdata leak_without.txt v(isense) v(xh.xdut.gate)
.endc
.end
