* cobias mirror gain from the replica to MCS under reset, at the trimmed codes for 1.05 and 1.75 kOhm
.include ../../circuits/cobias.spice
.include ../harness.spice
.param rs=1050 held=1 code=184

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 {held}
XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code} rs={rs}

.control
* The replica is the only DC load on VREF, so the current of the VREF pin source is the DAC's.
foreach sensor 1050 1750
  alterparam rs = $sensor
  reset
  let search_target = 0.42/$sensor
  .include ../search.spice
  op
  let code_$sensor = const.search_code
  let replica_ua_$sensor = -i(v.xh.xpins.vref)*1e6
  let iout_ua_$sensor = v(isense)*1e6
  let mirror_$sensor = v(isense)/(-i(v.xh.xpins.vref))
  print code_$sensor replica_ua_$sensor iout_ua_$sensor mirror_$sensor
  set rails_path = xh.xdut.xopen
  set rails_vddh = vddh
  .include ../rails.spice
end
.endc
.end
