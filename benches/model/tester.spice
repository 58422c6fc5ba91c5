* MODEL TESTER
* cobias_tester_open with the VREF pin brought out as well: the pin source drives vref_pin, and a deck
* joins it to the macro's vref through its own 0 V source, which carries an AC drive where the model
* wants the op-amp's input-referred noise.
.subckt model_tester vddh vddl rstctl iout isense opout fb gate hold vref vref_pin params: code=184 rs=1400
XPINS vddl rstctl vref_pin iref reset trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 cobias_pins code={code} code2={code} tstep=1
XDUT vddh vddl 0 vref iref reset trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 iout opout fb gate hold cobias_open
.include ../sensor.spice
.ends model_tester
