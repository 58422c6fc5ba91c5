.subckt cobias_pseudores A B W

* Each gate sits on its own outer terminal, so each device is a diode in one direction and
* off in the other, and at zero bias both stay deep in subthreshold. Gates on the middle node
* would do the same, but that node then floats on 1e-18 S at ss_cold and .op fails with gmin
* at 1e-16 S.
XMA MID A A W sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; long and narrow for more than 1e12 Ohm at ff_hot
XMB MID B B W sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.6 as=0.6 pd=3.2 ps=3.2

.ends cobias_pseudores
