* PIN DRIVERS
* The tester drives the macro through its pins: TRIM and RESET from VDDL-referred levels with
* 1 ns edges through 100 Ohm, VREF through 10 Ohm, IREF from a 10 uA source, and the sensor on
* IOUT with 5 pF of pad and wiring. rstctl (0 or 1) sets RESET, and the code steps from code to
* code2 at tstep so that one transient can change it. The pins bench takes IREF away (iref=0) or
* leaves VREF open (rvref of a teraohm).
.subckt cobias_pins vddl rstctl vref iref reset trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ params: code=184 code2=184 tstep=1 iref=10u rvref=10
.param b7={floor(code/128)-2*floor(code/256)} b6={floor(code/64)-2*floor(code/128)}
.param b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
.param n7={floor(code2/128)-2*floor(code2/256)} n6={floor(code2/64)-2*floor(code2/128)}
.param n5={floor(code2/32)-2*floor(code2/64)} n4={floor(code2/16)-2*floor(code2/32)}
.param n3={floor(code2/8)-2*floor(code2/16)} n2={floor(code2/4)-2*floor(code2/8)}
.param n1={floor(code2/2)-2*floor(code2/4)} n0={code2-2*floor(code2/2)}

VREF vref_source 0 2.0
RVREF vref_source vref {rvref}
IIREF 0 iref {iref}

Vbit7 bit7 0 pwl(0 {b7} {tstep} {b7} {tstep+1n} {n7})
Vbit6 bit6 0 pwl(0 {b6} {tstep} {b6} {tstep+1n} {n6})
Vbit5 bit5 0 pwl(0 {b5} {tstep} {b5} {tstep+1n} {n5})
Vbit4 bit4 0 pwl(0 {b4} {tstep} {b4} {tstep+1n} {n4})
Vbit3 bit3 0 pwl(0 {b3} {tstep} {b3} {tstep+1n} {n3})
Vbit2 bit2 0 pwl(0 {b2} {tstep} {b2} {tstep+1n} {n2})
Vbit1 bit1 0 pwl(0 {b1} {tstep} {b1} {tstep+1n} {n1})
Vbit0 bit0 0 pwl(0 {b0} {tstep} {b0} {tstep+1n} {n0})
Btrim7 trim7_source 0 V=v(vddl)*v(bit7)
Btrim6 trim6_source 0 V=v(vddl)*v(bit6)
Btrim5 trim5_source 0 V=v(vddl)*v(bit5)
Btrim4 trim4_source 0 V=v(vddl)*v(bit4)
Btrim3 trim3_source 0 V=v(vddl)*v(bit3)
Btrim2 trim2_source 0 V=v(vddl)*v(bit2)
Btrim1 trim1_source 0 V=v(vddl)*v(bit1)
Btrim0 trim0_source 0 V=v(vddl)*v(bit0)
Rtrim7 trim7_source trim7 100
Rtrim6 trim6_source trim6 100
Rtrim5 trim5_source trim5 100
Rtrim4 trim4_source trim4 100
Rtrim3 trim3_source trim3 100
Rtrim2 trim2_source trim2 100
Rtrim1 trim1_source trim1 100
Rtrim0 trim0_source trim0 100
Breset reset_source 0 V=v(vddl)*v(rstctl)
Rreset reset_source reset 100
.ends cobias_pins

.subckt cobias_tester vddh vddl rstctl iout isense params: code=184 code2=184 tstep=1 rs=1400 iref=10u rvref=10
XPINS vddl rstctl vref iref reset trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cobias_pins code={code} code2={code2} tstep={tstep}
+ iref={iref} rvref={rvref}
XDUT vddh vddl 0 vref iref reset trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 iout cobias
.include sensor.spice
.ends cobias_tester

* The same tester around cobias_open, for the stability bench, with both break pairs brought out.
.subckt cobias_tester_open vddh vddl rstctl iout isense opout fb gate hold params: code=184 rs=1400
XPINS vddl rstctl vref iref reset trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cobias_pins code={code} code2={code} tstep=1
XDUT vddh vddl 0 vref iref reset trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 iout opout fb gate hold cobias_open
.include sensor.spice
.ends cobias_tester_open
