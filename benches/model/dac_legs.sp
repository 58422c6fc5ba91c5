* cobias_dac fixed and switched leg currents into a replica
.include ../../circuits/cobias.spice

* CODE
* Each D pin follows its bit of Vcode at the VDDH level through the output resistance of a level
* shifter. Codes are changed with alter, which keeps the mismatch draw of the run.
Vcode code 0 0
Vvddh vddh 0 {vdd}
Bd7 d7_level 0 V=v(vddh)*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
Bd6 d6_level 0 V=v(vddh)*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
Bd5 d5_level 0 V=v(vddh)*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
Bd4 d4_level 0 V=v(vddh)*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
Bd3 d3_level 0 V=v(vddh)*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
Bd2 d2_level 0 V=v(vddh)*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
Bd1 d1_level 0 V=v(vddh)*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
Bd0 d0_level 0 V=v(vddh)*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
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

* DAC INTO THE REPLICA
XREP vb vb vref vref sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6 ; one MCS unit
Vmeas vb out 0
XDAC 0 iref nbias out d7 d6 d5 d4 d3 d2 d1 d0 cobias_dac
XLOAD 0 nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=24 ad=36 as=39 pd=134.4 ps=145.6 ; 24 op-amp bias units

.control
* ONE CODE A LEG
* Code 0 is solved again at the end, and must give the same current, to show that the draw held.
let current = vector(10)*0
let index = 0
foreach code 0 1 2 4 8 16 32 64 128 0
  alter Vcode dc = $code
  op
  let const.current[const.index] = i(Vmeas)
  let const.index = const.index + 1
  destroy
end
setplot const
let fixed_ua = current[0]*1e6
let leg0_ua = (current[1]-current[0])*1e6
let leg1_ua = (current[2]-current[0])*1e6
let leg2_ua = (current[3]-current[0])*1e6
let leg3_ua = (current[4]-current[0])*1e6
let leg4_ua = (current[5]-current[0])*1e6
let leg5_ua = (current[6]-current[0])*1e6
let leg6_ua = (current[7]-current[0])*1e6
let leg7_ua = (current[8]-current[0])*1e6
let repeat_ua = current[9]*1e6
print fixed_ua leg0_ua leg1_ua leg2_ua leg3_ua leg4_ua leg5_ua leg6_ua leg7_ua repeat_ua
.endc
.end
