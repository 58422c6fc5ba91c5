.subckt cobias_pseudores A B W

* Each gate sits on its own outer terminal, so each device is a diode in one direction and
* off in the other, and at zero bias both stay deep in subthreshold. Gates on the middle node
* would do the same, but that node then floats on 1e-18 S at ss_cold and .op fails with gmin
* at 1e-16 S.
* Alone the pair measures 2.6e12 Ohm at ff_hot, 1.7e15 at tt and 7.4e16 at ss_cold (pseudores_r).
* Released in the macro at 400 uA, HOLD sees 1.1e11 Ohm to VB at ff_hot, 1.1e14 at tt and 2.9e15
* at ss_cold in all (an .ac at 1 nHz into HOLD), so at ff_hot the gate relaxes with about 75 s
* against the loop's 660 pF.
XMA MID A A W sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; long and narrow, for at least 10 GOhm at ff_hot
XMB MID B B W sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends cobias_pseudores
