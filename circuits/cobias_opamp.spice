.subckt cobias_opamp VDDH VSS INP INN OUT NBIAS

* BIAS
XMT TAIL NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=8 ad=12 as=15 pd=44.8 ps=56 ; 8 NBIAS units, 20 uA tail
XMNB VPC NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=3 as=3 pd=11.2 ps=11.2 ; one NBIAS unit, 2.5 uA into the cascode bias
XMBC VPC VPC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; weak diode, sets VPC about 1.7 V below VDDH for both cascodes

* INPUT PAIR
XM1 D1 INN TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=8 ad=48 as=60 pd=164.8 ps=206 ; 320 um2 for low flicker noise, wide for gm/Id near weak inversion
XM2 D2 INP TAIL VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=8 ad=48 as=60 pd=164.8 ps=206
XM1C MIRG VPC D1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; holds the pair drains near 2 V, since impact ionization at 3.5 V cost 9 dB of gain at ff_hot
XM2C X2 VPC D2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=12 pd=21.2 ps=42.4

* CASCODED MIRROR LOAD
XM3 MIRS MIRG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; 80 um2 each, since the load's mismatch sets most of the input offset
XM4 X2S MIRG VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=6 as=12 pd=21.2 ps=42.4
XM3C MIRG VPC MIRS VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=12 pd=21.2 ps=42.4 ; cascode lifts the first-stage gain past 80 dB
XM4C X2 VPC X2S VDDH sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=6 as=12 pd=21.2 ps=42.4

* OUTPUT STAGE
XM5 OUT X2 VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=400 l=1 nf=20 ad=120 as=132 pd=412 ps=453.2 ; sources up to 560 uA with 0.25 V of saturation voltage
XM6 OUT NBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=8 ad=12 as=15 pd=44.8 ps=56 ; 8 NBIAS units, 20 uA pull-down

* BIAS DETECTOR AND CLAMP
* Without IREF the second-stage gate floats and the output stage can drive OPOUT high. XMD mirrors
* the cascode bias into ON, so ON sits at VDDH only while bias current flows. Otherwise the weak
* stack pulls ON down and XMCL holds X2 at VDDH. With bias present XMCL is off and adds leakage only.
XMD ON VPC VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 nf=2 ad=2.4 as=4.8 pd=10.4 ps=20.8 ; eight XMBC units, 20 uA against the stack's 3 to 5 uA
XMDP1 ON VDDH DS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04 ; three long gates, at most 5 uA at 5.5 V
XMDP2 DS1 VDDH DS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMDP3 DS2 VDDH VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.252 as=0.252 pd=2.04 ps=2.04
XMCL X2 ON VDDH VDDH sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; long, to keep its leakage into X2 at picoamps

* COMPENSATION
XCC1 X2 OUT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7 ; three units of 1.67 pF set unity gain near 6 MHz
XCC2 X2 OUT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
XCC3 X2 OUT sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
.ends cobias_opamp
