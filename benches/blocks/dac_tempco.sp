* cobias_dac current against IREF from 0 to 85 C, OUT held at 0.85 V

* CODE
* Codes 0 and 255: the fixed leg alone, and every leg.
.param code=0
Vvddh vddh 0 {vdd}
Vd7 d7 0 {vdd*code/255}
Vd6 d6 0 {vdd*code/255}
Vd5 d5 0 {vdd*code/255}
Vd4 d4 0 {vdd*code/255}
Vd3 d3 0 {vdd*code/255}
Vd2 d2 0 {vdd*code/255}
Vd1 d1 0 {vdd*code/255}
Vd0 d0 0 {vdd*code/255}

* DAC
Iref 0 iref 10u
Vout out 0 0.85
XDAC 0 iref nbias out d7 d6 d5 d4 d3 d2 d1 d0 cobias_dac
.option klu

.control
* OPERATING POINTS
* reset takes the temperature back to the corner's, so the option follows it.
let current = vector(6)
let index = 0
foreach code 0 255
  foreach celsius 27 0 85
    alterparam code = $code
    reset
    option temp = $celsius
    op
    set slot = "$&const.index"
    let const.current[$slot] = -i(Vout)
    let const.index = const.index + 1
    destroy
  end
end
setplot const

* DRIFT FROM 27 C
* The change of largest magnitude over both codes and both ends, in percent.
let drift = vector(4)
let drift[0] = (current[1]/current[0] - 1)*100
let drift[1] = (current[2]/current[0] - 1)*100
let drift[2] = (current[4]/current[3] - 1)*100
let drift[3] = (current[5]/current[3] - 1)*100
let tempco_pct = drift[0]
let index = 1
while index < 4
  if abs(drift[index]) > abs(tempco_pct)
    let tempco_pct = drift[index]
  end
  let index = index + 1
end
let i_code0_ua = current[0]*1e6
let i_code255_ua = current[3]*1e6
print drift
print i_code0_ua i_code255_ua
print tempco_pct
.endc
