* cobias_dac transfer into the replica and into OUT forced to 0.6 V and 1.0 V
.include ../../circuits/cobias.spice

* CODE
* Vcode sets the code, and each D pin follows its bit at the VDDH level through the output
* resistance of a level shifter. Half a code is added before the floor so that an integer code
* never lands on a bit edge.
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
Iref_rep 0 iref_rep 10u
Iref_low 0 iref_low 10u
Iref_high 0 iref_high 10u

* DAC INTO THE REPLICA
XREP vb vb vref vref sky130_fd_pr__pfet_g5v0d10v5 w=125 l=2 nf=5 ad=45 as=45 pd=153.6 ps=153.6
Vmeas_rep vb out_rep 0
XDAC_REP 0 iref_rep nbias_rep out_rep d7 d6 d5 d4 d3 d2 d1 d0 cobias_dac
XLOAD_REP 0 nbias_rep 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=24 ad=36 as=39 pd=134.4 ps=145.6 ; 24 op-amp bias units

* DAC INTO FORCED OUT
Vout_low out_low_source 0 0.6
Rout_low out_low_source out_low 10
XDAC_LOW 0 iref_low nbias_low out_low d7 d6 d5 d4 d3 d2 d1 d0 cobias_dac
XLOAD_LOW 0 nbias_low 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=24 ad=36 as=39 pd=134.4 ps=145.6
Vout_high out_high_source 0 1.0
Rout_high out_high_source out_high 10
XDAC_HIGH 0 iref_high nbias_high out_high d7 d6 d5 d4 d3 d2 d1 d0 cobias_dac
XLOAD_HIGH 0 nbias_high 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=120 l=2 nf=24 ad=36 as=39 pd=134.4 ps=145.6

.control
* OPERATING POINTS
* Only the codes that the figures need are solved, one .op each, and kept in vectors of the
* constants plot indexed by code. A sweep over all 256 codes takes five times as long, because
* the gate stacks of the legs that switch converge slowly.
let rep = vector(256)*0
let low = vector(256)*0
let high = vector(256)*0
let vb = vector(256)*0
foreach code 0 1 2 4 8 16 31 32 48 64 127 128 184 191 192 255
  alter Vcode dc = $code
  op
  let const.rep[$code] = i(Vmeas_rep)
  let const.low[$code] = -i(Vout_low)
  let const.high[$code] = -i(Vout_high)
  let const.vb[$code] = v(vb)
  destroy
end
setplot const
let code = vector(256)
let nominal = 11.5e-6 + code*73.5e-9

* TRANSFER
let i_code0_ua = rep[0]*1e6
let i_code48_ua = rep[48]*1e6
let i_code184_ua = rep[184]*1e6
let i_code255_ua = rep[255]*1e6
let err_code0_pct = (rep[0]/nominal[0]-1)*100
let err_code48_pct = (rep[48]/nominal[48]-1)*100
let err_code184_pct = (rep[184]/nominal[184]-1)*100
let err_code255_pct = (rep[255]/nominal[255]-1)*100
let vb_code0_v = vb[0]
let vb_code255_v = vb[255]
print i_code0_ua i_code48_ua i_code184_ua i_code255_ua
print err_code0_pct err_code48_pct err_code184_pct err_code255_pct vb_code0_v vb_code255_v

* BIT WEIGHTS
let fixed_ua = rep[0]*1e6
let bit0_na = (rep[1]-rep[0])*1e9
let bit1_na = (rep[2]-rep[0])*1e9
let bit2_na = (rep[4]-rep[0])*1e9
let bit3_na = (rep[8]-rep[0])*1e9
let bit4_na = (rep[16]-rep[0])*1e9
let bit5_na = (rep[32]-rep[0])*1e9
let bit6_na = (rep[64]-rep[0])*1e9
let bit7_na = (rep[128]-rep[0])*1e9
let bit0_err_pct = (bit0_na/73.5-1)*100
let bit1_err_pct = (bit1_na/147-1)*100
let bit2_err_pct = (bit2_na/294-1)*100
let bit3_err_pct = (bit3_na/588-1)*100
let bit4_err_pct = (bit4_na/1176-1)*100
let bit5_err_pct = (bit5_na/2352-1)*100
let bit6_err_pct = (bit6_na/4704-1)*100
let bit7_err_pct = (bit7_na/9408-1)*100
print fixed_ua bit0_na bit1_na bit2_na bit3_na bit4_na bit5_na bit6_na bit7_na
print bit0_err_pct bit1_err_pct bit2_err_pct bit3_err_pct bit4_err_pct bit5_err_pct bit6_err_pct bit7_err_pct

* LINEARITY
* In units of the average step from code 0 to code 255.
let lsb = (rep[255]-rep[0])/255
let lsb_na = lsb*1e9
let dnl_31_32_lsb = (rep[32]-rep[31])/lsb-1
let dnl_127_128_lsb = (rep[128]-rep[127])/lsb-1
let dnl_191_192_lsb = (rep[192]-rep[191])/lsb-1
print lsb_na dnl_31_32_lsb dnl_127_128_lsb dnl_191_192_lsb

* FORCED OUT
let low_code0_ua = low[0]*1e6
let low_code48_ua = low[48]*1e6
let low_code184_ua = low[184]*1e6
let low_code255_ua = low[255]*1e6
let high_code0_ua = high[0]*1e6
let high_code48_ua = high[48]*1e6
let high_code184_ua = high[184]*1e6
let high_code255_ua = high[255]*1e6
let low_err_code255_pct = (low[255]/nominal[255]-1)*100
let high_err_code255_pct = (high[255]/nominal[255]-1)*100
let low_bit0_err_pct = ((low[1]-low[0])/73.5e-9-1)*100
let low_bit1_err_pct = ((low[2]-low[0])/147e-9-1)*100
let low_bit2_err_pct = ((low[4]-low[0])/294e-9-1)*100
let low_bit3_err_pct = ((low[8]-low[0])/588e-9-1)*100
let low_bit4_err_pct = ((low[16]-low[0])/1176e-9-1)*100
let low_bit5_err_pct = ((low[32]-low[0])/2352e-9-1)*100
let low_bit6_err_pct = ((low[64]-low[0])/4704e-9-1)*100
let low_bit7_err_pct = ((low[128]-low[0])/9408e-9-1)*100
let high_bit0_err_pct = ((high[1]-high[0])/73.5e-9-1)*100
let high_bit1_err_pct = ((high[2]-high[0])/147e-9-1)*100
let high_bit2_err_pct = ((high[4]-high[0])/294e-9-1)*100
let high_bit3_err_pct = ((high[8]-high[0])/588e-9-1)*100
let high_bit4_err_pct = ((high[16]-high[0])/1176e-9-1)*100
let high_bit5_err_pct = ((high[32]-high[0])/2352e-9-1)*100
let high_bit6_err_pct = ((high[64]-high[0])/4704e-9-1)*100
let high_bit7_err_pct = ((high[128]-high[0])/9408e-9-1)*100
let high_vs_low_code255_pct = (high[255]/low[255]-1)*100
print low_code0_ua low_code48_ua low_code184_ua low_code255_ua
print high_code0_ua high_code48_ua high_code184_ua high_code255_ua
print low_err_code255_pct high_err_code255_pct
print low_bit0_err_pct low_bit1_err_pct low_bit2_err_pct low_bit3_err_pct low_bit4_err_pct low_bit5_err_pct low_bit6_err_pct low_bit7_err_pct
print high_bit0_err_pct high_bit1_err_pct high_bit2_err_pct high_bit3_err_pct high_bit4_err_pct high_bit5_err_pct high_bit6_err_pct high_bit7_err_pct
print high_vs_low_code255_pct
.endc
.end
