* cobias_opamp open-loop gain and quiescent current, loaded as in the core
.include ../../circuits/cobias_opamp.spice
.param iload=400u gm_source={11.5*iload}

* SUPPLIES AND BIAS
VDDH vddh 0 {vdd}
VREF vref_source 0 2.0
RVREF vref_source vref 10
IIREF 0 nbias 10u
XMB1 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB2 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB3 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2
XMB4 nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2

XOPAMP vddh 0 vref inn out nbias cobias_opamp

* WIRE LOADS
* Estimates for the schematic, which carries none. The extracted op-amp has its own, so a run
* on the layout sets wire=0.
.param wire=1
Cw_TAIL xopamp.tail 0 {5f*wire} ; local, pair sources
Cw_D1 xopamp.d1 0 {2f*wire}
Cw_D2 xopamp.d2 0 {2f*wire}
Cw_VPC xopamp.vpc 0 {5f*wire} ; cascode gates
Cw_MIRG xopamp.mirg 0 {5f*wire} ; mirror gates
Cw_MIRS xopamp.mirs 0 {2f*wire}
Cw_X2S xopamp.x2s 0 {2f*wire}
Cw_X2 xopamp.x2 0 {20f*wire} ; first-stage output across to the output device and Cc
Cw_ON xopamp.on 0 {3f*wire}

* LOAD
* RFB into the source of MCS, whose gate is held here, so S looks like 1/gm of the array
* carrying the bias current. The gate path through CAC is lumped as its series value.
Vout_sense out fb 0
XRFB fb s 0 sky130_fd_pr__res_high_po w=2.85 l=25.1
Bsource s 0 I={iload + gm_source*(v(s) - 2.0)}
Cgate_path fb s 5.5p
Cload_fb fb 0 0.65p
Cload_s s 0 0.9p

* DC FEEDBACK, AC OPEN
Lfeedback s inn 1e9
Cinject inn stimulus 1
Vstimulus stimulus 0 dc 0 ac 1

.control
op
let vout = v(out)
let vs_offset_mv = (v(s) - v(vref))*1000
let iq_ua = (-i(vddh) - i(vout_sense))*1e6
print vout vs_offset_mv iq_ua

ac dec 20 1 1g
let gain = -v(out)/v(inn)
let gain_db_curve = db(gain)
let gain_phase = 180*cph(gain)/pi
meas ac gain_db find gain_db_curve at=1
meas ac ugf when gain_db_curve=0
meas ac phase_ugf find gain_phase when gain_db_curve=0
let ugf_mhz = ugf/1e6
let pm_unity_deg = 180 + phase_ugf
let stage1_db = db(v(xopamp.x2)/v(inn))
let stage2_db = db(v(out)/v(xopamp.x2))
meas ac stage1_dc find stage1_db at=1
meas ac stage2_dc find stage2_db at=1
print ugf_mhz pm_unity_deg
.endc
.end
