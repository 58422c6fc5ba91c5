* Known loop for the Tian probe and margin search of benches/blocks/core_loop.sp
.param second=0 probe_v=0 probe_i=0

* LOOP
* T(s) = 1000 (s/wh)/(1 + s/wh) / ((1 + s/w1)(1 + s/w2)) with fh = 1 Hz, f1 = 1 kHz and f2 = 2 MHz,
* and with second=1 a second high-pass at 1 Hz. The gain of 3000 is split by Ro into the 2 kOhm
* feedback divider (2/3) and by the divider itself (1/2), so the probe sees a loaded, bilateral
* break. The crossings, solved from T(s) directly, are 1.0 mHz at 90.06 deg and 910.18 kHz at
* 65.59 deg with one high-pass, and 31.64 mHz at 3.63 deg and the same upper one with two. The
* smallest margin is then the last crossing in one case and the first in the other.
Vground ground 0 0
Eamp a 0 ground n 3000
Chp1 a h1 1m
Rhp1 h1 0 159.155
Ebuf1 b1 0 h1 0 1
Chp2 b1 h2 1m
Rhp2 h2 0 159.155
Bselect s1 0 V=second*v(h2) + (1 - second)*v(h1)
R1 s1 p1 159.155
C1 p1 0 1u
Ebuf2 b2 0 p1 0 1
R2 b2 p2 79.5775
C2 p2 0 1n
Eout o 0 p2 0 1
Ro o x 1k
Vprobe y x dc 0 ac {probe_v}
Iprobe 0 x dc 0 ac {probe_i}
Rf1 y n 1k
Rf2 n 0 1k

.control
foreach case 0 1
  alterparam second=$case
  alterparam probe_i=0
  alterparam probe_v=1
  reset
  ac dec 20 1e-6 1e9
  set voltage_plot = $curplot
  alterparam probe_v=0
  alterparam probe_i=1
  reset
  ac dec 20 1e-6 1e9

  * Same probe arithmetic and crossing search as the core bench.
  let tv = -{$voltage_plot}.v(x)/{$voltage_plot}.v(y)
  let probe = -i(vprobe)
  let gain_known = (tv*(1 - probe) - probe)/((tv + 1)*probe + 1)
  let loop_freq = real(frequency)
  let loop_points = length(loop_freq)
  let loop_mag = mag(gain_known)
  let loop_margin = 180 - abs(ph(gain_known)*180/pi)
  let margin_min = 1000
  let crossings = 0
  let k = 1
  while k < loop_points
    let below = loop_mag[k-1] - 1
    let above = loop_mag[k] - 1
    if below*above <= 0 and below <> above
      let share = ln(loop_mag[k-1])/(ln(loop_mag[k-1]) - ln(loop_mag[k]))
      let cross_hz = exp(ln(loop_freq[k-1]) + share*(ln(loop_freq[k]) - ln(loop_freq[k-1])))
      let cross_deg = loop_margin[k-1] + share*(loop_margin[k] - loop_margin[k-1])
      echo "cross_known_hz = $&cross_hz"
      echo "cross_known_deg = $&cross_deg"
      if cross_deg < margin_min
        let margin_min = cross_deg
      end
      let high_hz = cross_hz
      let crossings = crossings + 1
    end
    let k = k + 1
  end
  let pm_known_deg = margin_min
  print pm_known_deg crossings

  * CHECKS
  let expect_pm = 65.593
  let expect_low_deg = 90.057
  if $case = 1
    let expect_pm = 3.626
  end
  if crossings <> 2
    echo "Error: case $case found $&crossings crossings instead of 2"
  end
  if abs(pm_known_deg - expect_pm) > 0.3
    echo "Error: case $case margin $&pm_known_deg deg, expected $&expect_pm"
  end
  if abs(high_hz/910179 - 1) > 0.01
    echo "Error: case $case upper crossing at $&high_hz Hz, expected 910179"
  end
end
.endc
.end
