.subckt cobias_dac VSS IREF NBIAS OUT D7 D6 D5 D4 D3 D2 D1 D0

* REFERENCE DIODE
* 136 unit stacks, the same device as every leg, so each unit carries IREF / 136 = 73.5 nA over
* process and temperature. The op-amp's 5/2 um bias units mirror NBIAS, so their current moves
* against IREF by the few percent that a single 2 um gate differs from the stack.
* The layout holds the units in two blocks of 68, below and above the legs, whose inner nodes
* are not joined. LVS does not merge series chains, so each block is its own instance here.
XREFA IREF IREF VSS cobias_dac_sink units=68 fingers=68 ; below the legs
XREFB IREF IREF VSS cobias_dac_sink units=68 fingers=68 ; above the legs

* NBIAS
* NBIAS carries the diode voltage through a short strap. A useful low-pass against the op-amp's
* gate load alone would need tens of megaohms. The strap is the generator's 0.69 um bar, which
* at l = 1.2 gives 1.09 kOhm at tt against the 1.03 kOhm of the former w = 1, l = 2 bar.
XRN IREF NBIAS VSS sky130_fd_pr__res_high_po_0p69 l=1.2 ; a strap only

* FIXED LEG
XFIX OUT IREF VSS cobias_dac_sink units=156.46 fingers=156 ; 11.5 uA over 73.5 nA a unit

* SWITCHED LEGS
* The kit scales its corner threshold shift with the total width of a device, so at ss and ff the
* narrow low bits move by up to 5 % against the MSBs. This gives 0.16 to 0.2 LSB of DNL at ss_cold
* on top of the mismatch.
XB7 OUT D7 IREF VSS cobias_dac_leg units=128 ; binary weights of 73.5 nA
XB6 OUT D6 IREF VSS cobias_dac_leg units=64
XB5 OUT D5 IREF VSS cobias_dac_leg units=32
XB4 OUT D4 IREF VSS cobias_dac_leg units=16
XB3 OUT D3 IREF VSS cobias_dac_leg units=8
XB2 OUT D2 IREF VSS cobias_dac_leg units=4
XB1 OUT D1 IREF VSS cobias_dac_leg units=2
XB0 OUT D0 IREF VSS cobias_dac_leg units=1
.ends cobias_dac

.subckt cobias_dac_leg OUT D G VSS units=1
XS OUT D SINK VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.6 as=0.6 pd=3.2 ps=3.2 ; 20 mV at the MSB current, small gate load on the shifter
XI SINK G VSS cobias_dac_sink units={units} fingers={units}
.ends cobias_dac_leg

* UNIT STACK
* One unit is a 2.42 um finger through 13 series gates of 2 um. Short gates give the stack the
* corner shift and temperature drift of the 2 um reference diode, which a single long gate does
* not (at ss and 27 C the full scale moves 9 % with one long gate and 0.7 % with the stack). About
* 63 um2 of gate keeps the unit within 1.5 % under the kit's threshold mismatch. Every leg must
* use this same stack, because a stack of another length drifts by several percent against it
* over the corners.
.subckt cobias_dac_sink D G VSS units=1 fingers=1
.param wf={2.42*units/fingers} drains={floor((fingers+1)/2)} sources={fingers+1-floor((fingers+1)/2)}
.param area_d={0.6*wf*drains} area_s={0.6*wf*sources} perim_d={2*drains*(wf+0.6)} perim_s={2*sources*(wf+0.6)}
XM1 D G S1 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM2 S1 G S2 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM3 S2 G S3 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM4 S3 G S4 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM5 S4 G S5 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM6 S5 G S6 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM7 S6 G S7 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM8 S7 G S8 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM9 S8 G S9 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM10 S9 G S10 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM11 S10 G S11 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM12 S11 G S12 VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
XM13 S12 G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w={2.42*units} l=2 nf={fingers} ad={area_d} as={area_s} pd={perim_d} ps={perim_s}
.ends cobias_dac_sink
