* cobias_dac start-up from the IREF pin current, before and after VDDH
.include ../../circuits/cobias.spice

* Every node starts at 0 V. Copy A gets VDDH first (the D pins of code 255 rise with it from 0 to
* 10 us) and its pin current at 20 us. Copy B gets its pin current first and VDDH from 20 to 30 us.
* Gear integration keeps the trapezoidal rule's false currents out of the 70 pF loads.
.option reltol=1e-5 method=gear

* REFERENCES
Vvref vref_source 0 2.0
Rvref vref_source vref 10
Iref_a 0 iref_a pwl(0 0 20u 0 21u 10u)
Iref_b 0 iref_b pwl(0 0 1u 10u)
Vd_a d_a_level 0 pwl(0 0 10u {vdd})
Vd_b d_b_level 0 pwl(0 0 20u 0 30u {vdd})
Rd_a d_a_level d_a 10k
Rd_b d_b_level d_b 10k

* COPY A, VDDH FIRST
XDAC_A 0 iref_a nbias_a out_a d_a d_a d_a d_a d_a d_a d_a d_a cobias_dac
XLOAD_A 0 nbias_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=24 ad=36 as=39 pd=134.4 ps=145.6 ; 24 op-amp bias units
Vmeas_a vb_a out_a 0
XREP_A vb_a vb_a vref vref sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
Cload_a vb_a 0 70p ; held gate of MCS and CAC

* COPY B, REFERENCE FIRST
XDAC_B 0 iref_b nbias_b out_b d_b d_b d_b d_b d_b d_b d_b d_b cobias_dac
XLOAD_B 0 nbias_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=24 ad=36 as=39 pd=134.4 ps=145.6
Vmeas_b vb_b out_b 0
XREP_B vb_b vb_b vref vref sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
Cload_b vb_b 0 70p

.control
tran 10n 70u uic

* END STATE
meas tran final_a avg i(Vmeas_a) from=68u to=70u
meas tran final_b avg i(Vmeas_b) from=68u to=70u
meas tran nbias_final_a avg v(nbias_a) from=68u to=70u
meas tran nbias_final_b avg v(nbias_b) from=68u to=70u
let i_end_a_ua = final_a*1e6
let i_end_b_ua = final_b*1e6
let a_vs_b_ppm = (final_a/final_b-1)*1e6
let nbias_end_a_v = nbias_final_a
let nbias_end_b_v = nbias_final_b
let nbias_offset_uv = (v(nbias_a)[length(time)-1]-v(iref_a)[length(time)-1])*1e6
print i_end_a_ua i_end_b_ua a_vs_b_ppm nbias_end_a_v nbias_end_b_v nbias_offset_uv

* START-UP TIMES
* Counted from the moment the later of the two inputs reaches its final value, 21 us for copy A
* and 30 us for copy B, to the last time the current is 0.01 % away from its end value.
let error_a = abs(i(Vmeas_a)/final_a-1)
let error_b = abs(i(Vmeas_b)/final_b-1)
meas tran ready_a when error_a=1e-4 cross=last
meas tran ready_b when error_b=1e-4 cross=last
let nbias_target_a = 0.99*nbias_final_a
let nbias_target_b = 0.99*nbias_final_b
meas tran nbias_up_a when v(nbias_a)=$&nbias_target_a rise=1
meas tran nbias_up_b when v(nbias_b)=$&nbias_target_b rise=1
let startup_a_us = (ready_a-21e-6)*1e6
let startup_b_us = (ready_b-30e-6)*1e6
let nbias_rise_a_us = (nbias_up_a-20e-6)*1e6
let nbias_rise_b_us = nbias_up_b*1e6
print startup_a_us startup_b_us nbias_rise_a_us nbias_rise_b_us
.endc
.end
