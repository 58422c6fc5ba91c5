* cobias_dac settling after code changes with the gate held at VB
.include ../../circuits/cobias.spice

* Gear integration is used because the trapezoidal rule leaves a false current of a few nA in
* the 60 pF of CAC that decays over tens of microseconds while every node voltage is still.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 method=gear

* CODE SEQUENCE
* 127 from the operating point, then 128, 127, 255, 0, 184 and 48, one change every 20 us at
* 5, 25, 45, 65, 85 and 105 us. Each D pin has a 1 ns edge behind the output resistance of a
* level shifter.
Vd7 d7_level 0 pwl(0 0 5u 0 5.001u {vdd} 25u {vdd} 25.001u 0 45u 0 45.001u {vdd} 65u {vdd} 65.001u 0 85u 0 85.001u {vdd} 105u {vdd} 105.001u 0)
Vd6 d6_level 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 25u 0 25.001u {vdd} 65u {vdd} 65.001u 0)
Vd5 d5_level 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 25u 0 25.001u {vdd} 65u {vdd} 65.001u 0 85u 0 85.001u {vdd})
Vd4 d4_level 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 25u 0 25.001u {vdd} 65u {vdd} 65.001u 0 85u 0 85.001u {vdd})
Vd3 d3_level 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 25u 0 25.001u {vdd} 65u {vdd} 65.001u 0 85u 0 85.001u {vdd} 105u {vdd} 105.001u 0)
Vd2 d2_level 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 25u 0 25.001u {vdd} 65u {vdd} 65.001u 0)
Vd1 d1_level 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 25u 0 25.001u {vdd} 65u {vdd} 65.001u 0)
Vd0 d0_level 0 pwl(0 {vdd} 5u {vdd} 5.001u 0 25u 0 25.001u {vdd} 65u {vdd} 65.001u 0)
Rd7 d7_level d7 10k
Rd6 d6_level d6 10k
Rd5 d5_level d5 10k
Rd4 d4_level d4 10k
Rd3 d3_level d3 10k
Rd2 d2_level d2 10k
Rd1 d1_level d1 10k
Rd0 d0_level d0 10k

* REFERENCES
Vvref vref_source 0 2.0
Rvref vref_source vref 10
Iref 0 iref 10u
Vfb fb 0 3.2
Vrst rst 0 {vdd}

* DAC
XDAC 0 iref nbias out d7 d6 d5 d4 d3 d2 d1 d0 cobias_dac
XLOAD 0 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=24 ad=36 as=39 pd=134.4 ps=145.6 ; 24 op-amp bias units
Cw_vb vb 0 30f

* HELD GATE
* Under reset VB carries the replica, the reset switch, the gate of MCS and CAC to the op-amp
* output, so all of them load OUT while the code changes.
Vmeas vb out 0
XREP xr vb vref vref sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XREPC vb 0 xr vref sky130_fd_pr__pfet_g5v0d10v5 w=125 l=1 nf=5 ad=45 as=45 pd=153.6 ps=153.6
XSW hold rst vb vb sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2
XMCS x hold vref vref sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=2 nf=80 ad=600 as=615 pd=2048 ps=2099.2
XMCC iout 0 x vref sky130_fd_pr__pfet_g5v0d10v5 w=2000 l=1 nf=80 ad=600 as=615 pd=2048 ps=2099.2
Rsensor iout 0 1.4k
XCAC hold fb sky130_fd_pr__cap_mim_m3_1 w=173 l=173

.control
tran 5n 125u
let iout = i(Vmeas)

* SETTLING
* Each change is judged against the mean of the last 2 us of its 20 us window. The settling time
* is the last time the error is above 0.01 %, and the error 10 us after the change is also kept.
let settle_max_us = 0
let error_10us_max_ppm = 0
let iref_kick_max_mv = 0
let change = 0
foreach name 127_128 128_127 127_255 255_0 0_184 184_48
  let start = 5e-6 + change*20e-6
  let last = start + 18e-6
  let end = start + 20e-6
  let at10 = start + 10e-6
  meas tran final avg i(Vmeas) from=$&last to=$&end
  meas tran iref_final avg v(iref) from=$&last to=$&end
  let error = abs(iout/final-1)
  meas tran crossing when error=1e-4 cross=last from=$&start to=$&end
  meas tran error_at10 find error at=$&at10
  let kick = abs(v(iref)-iref_final)
  meas tran iref_kick max kick from=$&start to=$&end
  let settle_us_$name = (crossing-start)*1e6
  let error_10us_ppm_$name = error_at10*1e6
  let iref_kick_mv_$name = iref_kick*1e3
  print settle_us_$name error_10us_ppm_$name iref_kick_mv_$name
  if settle_us_$name > settle_max_us
    let settle_max_us = settle_us_$name
  end
  if error_10us_ppm_$name > error_10us_max_ppm
    let error_10us_max_ppm = error_10us_ppm_$name
  end
  if iref_kick_mv_$name > iref_kick_max_mv
    let iref_kick_max_mv = iref_kick_mv_$name
  end
  let change = change + 1
end
print settle_max_us error_10us_max_ppm iref_kick_max_mv
.endc
.end
