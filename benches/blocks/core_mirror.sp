* cobias_core mirror: MCS current against 16 times the replica's, code 184 under reset
.include ../../circuits/cobias_dac.spice
.include ../../circuits/cobias_ls.spice
.include ../../circuits/cobias.spice
.include ../harness.spice
.param rs=1400 code=184

VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
Vrstctl rstctl 0 1
XH vddh vddl rstctl iout isense cobias_tester code={code} code2={code} rs={rs}

.control
op
* VREF feeds only the replica's source and the op-amp's INP gate.
let imcs_ua = v(isense)*1e6
let ireplica_ua = -i(v.xh.xpins.vref)*1e6
let mirror_pct = 100*(imcs_ua/(16*ireplica_ua) - 1)
print imcs_ua ireplica_ua mirror_pct
set rails_path = xh.xdut.xopen
set rails_vddh = vddh
.include ../rails.spice
.endc
.end
