* loop gain of known poles, for the Tian injection of the stability benches
.param second=0 gain=3000

* LOOP
* T(s) = 1000 (s/wh)/(1 + s/wh) / ((1 + s/w1)(1 + s/w2)) with fh = 1 Hz, f1 = 1 kHz and f2 = 2 MHz,
* and with second=1 a second high-pass at 1 Hz. The gain of 3000 is split by Ro into the 2 kOhm
* feedback divider (2/3) and by the divider itself (1/2), so the probe sees a loaded, bilateral
* break. The crossings, solved from T(s) directly, are 1.0 mHz at 90.06 deg and 910.18 kHz at
* 65.59 deg with one high-pass, and 31.64 mHz at 3.63 deg and the same upper one with two. The
* smallest margin is then the last crossing in one case and the first in the other.
Vground ground 0 0
Eamp a 0 ground n {gain}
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
Vprobe y x dc 0 ac 0
Iprobe 0 y dc 0 ac 0
Rf1 y n 1k
Rf2 n 0 1k

.control
set tian_sweep = "dec 20 1e-6 1e9"
set tian_voltage = vprobe
set tian_current = iprobe
set tian_driver = x
set tian_load = y
set tian_file = loop_tia.txt
.include ../../benches/tian.spice
alterparam second = 1
reset
set tian_file = loop_gate.txt
.include ../../benches/tian.spice
.endc
