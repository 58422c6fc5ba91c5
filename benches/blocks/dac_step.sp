* cobias_dac largest step between adjacent codes, OUT held at 0.85 V

* CODE
* Vcode sets the code, and each D pin follows its bit at the VDDH level through the output
* resistance of a level shifter.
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

* DAC
* OUT sits near VB through 1 Ohm, so it moves by at most 30 uV over the codes.
Iref 0 iref 10u
Vout out_source 0 0.85
Rout out_source out 1
XDAC 0 iref nbias out d7 d6 d5 d4 d3 d2 d1 d0 cobias_dac

* KLU solves each operating point of the extracted DAC (about 7,400 devices) in under a second
* against 11 s with the default solver, to the same six digits. The bench has no .noise.
.option klu

.control
* OPERATING POINTS
* Code 0 and the eight codes with one bit set. With OUT held, the legs add, so these nine
* currents give all 256 codes (benches/step.spice).
let step_current = vector(9)
let index = 0
foreach code 0 1 2 4 8 16 32 64 128
  alter Vcode dc = $code
  op
  set slot = "$&const.index"
  let const.step_current[$slot] = -i(Vout)
  let const.index = const.index + 1
  destroy
end
setplot const

* STEPS
.include ../step.spice
let max_step_lsb = step_max_lsb
let dnl_31_32_lsb = step_dnl_31_32
let dnl_127_128_lsb = step_dnl_127_128
let dnl_191_192_lsb = step_dnl_191_192
let i_code0_ua = step_current[0]*1e6
let i_code255_ua = step_sum[255]*1e6
print max_step_lsb dnl_31_32_lsb dnl_127_128_lsb dnl_191_192_lsb
print i_code0_ua i_code255_ua
.endc
