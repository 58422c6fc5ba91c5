# cobias

cobias is a SKY130 hard macro that biases a 1.4 kOhm tunnelling-magnetoresistive sensor at up to 400 uA with at most 4.5 pA/rtHz of current noise at 10 kHz. A 5 V PMOS current source (MCS) feeds the sensor, and its own noise is suppressed by a transimpedance loop: the source of MCS is the virtual ground of a TIA that holds it at VREF and sources the whole bias current through a 3 kOhm feedback resistor, and the TIA output is AC-coupled back to the gate of MCS. The output noise is then the source's own noise divided by the loop gain plus the 4kT/R of the feedback resistor, as in "A TMR sensing microsystem with an ultra-low-noise current bias and a 10-bit current DAC", Section II.A. The DC current is set apart from the loop by a 1:16 replica of MCS that carries a fixed current plus an 8-bit trim DAC, and it is trimmed in production.

```
 VDDL   TRIM[7:0] RESET                      VDDH
  |        |        |                          |
  |   [9 x cobias_ls, 1.8 V to 5 V]            |
  |        | D[7:0]     | RST5           +-----+------------------+
  |   +----v------+     |                |  cobias_opamp (5 V)    |
IREF->| cobias_dac|     |       VREF---->|+                  OUT  |--+-- OPOUT
  |   | 11.5 uA + |     |           +--->|-                       |  |
  |   | 8b x 73.5n|     |           |    +------------------------+  |
  |   +----+------+     |           | S                              |
  |        | VB         |           +------[RFB 3k]----------+-- FB --+
  |        v            |           |                        |
  |   replica 1:16 ---[RP]----+ HOLD |                     [CAC 60p]
  |   (source on VREF)  |     |      |                        |
  |        +----[reset switch]+--- GATE --->|g  MCS, s = S, well = S
  |                                                          d
  |                                                          +--> IOUT -> sensor
```

The nominal transfer is I = 16 (11.5 uA + code x 73.5 nA), 184 to 484 uA. The sensors need about 400 uA (1.05 kOhm) and 240 uA (1.75 kOhm) for their 420 mV.

## Blocks

| Block | File | Ports |
|---|---|---|
| `cobias` | circuits/cobias.spice | VDDH VDDL VSS VREF IREF RESET TRIM7..TRIM0 IOUT |
| `cobias_open` | circuits/cobias.spice | as `cobias`, plus the loop-break pairs OPOUT FB GATE HOLD |
| `cobias_core` | circuits/cobias_core.spice | VDDH VSS VREF IOUT VB NBIAS OPOUT FB GATE HOLD |
| `cobias_opamp` | circuits/cobias_opamp.spice | VDDH VSS INP INN OUT NBIAS |
| `cobias_pseudores` | circuits/cobias_pseudores.spice | A B W |
| `cobias_dac` | circuits/cobias_dac.spice | VSS IREF NBIAS OUT D7..D0 |
| `cobias_ls` | circuits/cobias_ls.spice | VDDH VDDL VSS IN OUT OUTB |

## Pins and sequence

| Pin | Use |
|---|---|
| VDDH | 4.5 to 5.5 V |
| VDDL | logic supply, 1.62 to 1.98 V |
| VREF | 2.0 V reference from the bench; carries the replica and DAC current |
| IREF | 10 uA into the pin |
| TRIM7..TRIM0 | trim code, 1.8 V logic |
| RESET | 1.8 V logic, high ties the gate of MCS to VB |
| IOUT | bias current into the sensor |

- Power up with RESET high, in either supply order, with VREF and IREF present.
- Hold RESET high for at least 50 us after power-up and after every change of the trim code. The gate then sits at VB and the TIA settles. A shorter pulse leaves the current off its value, and CAC keeps that error for seconds.
- Release RESET. The current is within 0.5 % of its held value 20 us later.
- The trim search runs with RESET high. Each step changes the code and waits 50 us before the sensor drop is read.

## Results

<!-- Results: written by make datasheet from the last sign-off run. Do not edit by hand. -->

From `signoff run signoff/cobias.toml` (SIGNOFF OPEN), whose report.json was written on 2026-12-23 17:29 UTC, worst over the corners tt (5 V, 27 C, VDDL 1.8 V), ss_cold (ss, 4.5 V, 0 C, res and cap high, VDDL 1.62 V), ff_hot (ff, 5.5 V, 85 C, res and cap low, VDDL 1.98 V). The figures at each corner are in doc/datasheet.md.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Bias-current noise at 10 kHz, 400 uA into 1.4 kOhm, extracted core (.noise) | at most 4.5 pA/rtHz | 2.676 pA/rtHz | ff_hot | extracted core | met |
| Bias-current noise at 1 kHz, 400 uA into 1.4 kOhm, extracted core | at most 5 pA/rtHz | 2.867 pA/rtHz | tt | extracted core | met (stretch) |
| Reset-held noise over closed-loop noise at 10 kHz, extracted core | at least 2 | 63.89 | tt | extracted core | met (stretch) |
| Sensor drop after trim less 420 mV, 1.05 and 1.75 kOhm, every corner and mismatch sample, on transistors | at least -2, at most 2 mV | 1.033 mV | ff_hot rs=1750 sample 6 | extracted core | met |
| Sensor drop before trim less 420 mV (reported) | none (reported) | -4.165 to 9.132 mV |  | extracted core | reported |
| Current moved by a 100 mV, 10 kHz ripple on VDDH, extracted core | at most 1 uA | 0.0015 uA | ff_hot | extracted core | met |
| Peak current moved by a 100 mV, 10 MHz square wave with 1 ns edges on VDDL, extracted core | at most 0.5 uA | 0 uA | tt | extracted core | met |
| Phase margin of the TIA loop, 1.05 and 1.75 kOhm, extracted core | at least 55 deg | 70.42 deg | tt rs=1750 | extracted core | met |
| Phase margin of the gate loop, 1.05 and 1.75 kOhm, extracted core | at least 55 deg | 74.43 deg | ss_cold rs=1750 | extracted core | met |
| Current 20 us after reset release against its value under reset, on transistors | at least -0.5, at most 0.5 % | 0.00786 % | ff_hot | extracted core | met |
| VDDH current less sensor current, times VDDH, plus the VDDL power, on transistors | at most 2.7 mW | 0.2361 mW | tt | extracted core | met |
| Current at code 0 into 1.4 kOhm after power-up and reset release, on transistors | at most 200 uA | 184.2 uA | tt | extracted core | met |
| Current at code 255 into 1.4 kOhm after power-up and reset release, on transistors | at least 470 uA | 484 uA | tt | extracted core | met |
| Current at code 255 into 1.4 kOhm after power-up and reset release at every corner, on transistors | at least 400 uA | 483.3 uA | ss_cold | extracted core | met |
| Model noise at 10 kHz against the transistor .noise at the same corner | at least -15, at most 15 % | 0.07424 % | ff_hot | model | met |
| Trim yield over 1000 sensors from 1.05 to 1.75 kOhm, from the model (reported) | none (reported) | 100 % |  | model | reported |
| 1.05 kOhm stepped from code 48 to 184 under a 50 us RESET pulse: sensor drop 20 us after release against the settled point | at least -0.2, at most 0.2 mV | -0.09076 mV | ss_cold | extracted core | met |
| Sensor drop less 420 mV over 0 to 85 C and the supply range, code trimmed at 27 C, 5.0 V and 1.8 V, 1.05 and 1.75 kOhm, on transistors | at least -2, at most 2 mV | 1.277 mV | ss_cold rs=1750 | extracted core | met |
| The same with 5 mismatch samples at every corner | at least -2, at most 2 mV | 1.771 mV | ff_hot rs=1750 sample 2 | extracted core | met |
| Sensor current in the 1 ms from the end of a 10 us supply ramp with IREF open or arriving late, on transistors | at most 5 uA | 0.07121 uA | ss_cold | extracted core | met |
| Sensor current in the 1 ms from the end of a 10 us supply ramp with VREF open, on transistors | at most 5 uA | 0.328 uA | ff_hot | extracted core | met |
| Largest gate-source of any 5 V device in the level shifter at either input edge | at most 5.5 V | 5.514 V | ff_hot | extracted shifter | missed, out of reach: unmet at ff_hot by 14 mV (5.5138 V on the extracted shifter, ls_switch bench, and 5.5168 V at the ff 5.5 V 0 C crossing): at VDDH 5.5 V a rail-to-rail gate already holds 5.5 V at rest, so any charge an edge moves past a rail exceeds the rating; three recorded attempts, best 4.5 mV |
| Largest forward bias of any junction in the level shifter at either input edge | at most 0.3 V | 0.1371 V | tt | extracted shifter | met |
| MCS current against 16 times the replica's at code 184 under reset, extracted core, 5 mismatch samples. The nominal 0.02 % may move 8.6 % up before code 0 reaches 200 uA (184.2 uA at tt) and 2.9 % down before code 255 falls to 470 uA (484.0 uA), so both limits are tighter than the span needs | at least -2, at most 5.5 % | -1.491 % | tt sample 3 | extracted core | met |
| Core area, against its budget | at most 0.15 mm2 | 0.1148 mm2 | | layout | met |

<!-- End of the results written by make datasheet. -->

doc/datasheet.md gives every row at each corner, with the pins, the power-up and trim sequences and the model's plots. The crossings, five pairings of transistors, passives, supply and temperature off the sign-off corners, are in doc/crossings.md. The open items are listed in signoff/pending, the design failures met on the way in doc/failures.md, and doc/design_review.rst keeps the reviews with the run that covers each finding.

## Layout

The core (MCS and its cascodes, the replica, the op-amp, RFB, RP and CAC), the DAC and the level shifter are drawn by short Magic scripts in layout/, one a block, that place the kit's device generators at fixed coordinates and draw each wire. The top cell, which places the core, the shifter row and the reset switch, is drawn in part (signoff/pending). MCS and the replica form one row of 17 units with a dummy at each end and the replica in the centre, each unit in its own n-well island, and a row of 19 cascodes sits over it, each in its unit's well. The op-amp's input pair is common-centroid, and CAC is a 6 x 6 MIM array with its top plates on HOLD.

![cobias_core](doc/layout.png)

The core measures 308.25 x 372.12 um, 114,704 um2 against the 0.15 mm2 budget (`make layout`, Magic's own count, which includes the DAC's site under CAC). signoff/cobias_core.toml runs DRC, LVS and extraction on it, a mismatch run of the replica against MCS, and the planted fault of the replica's gate left open, which LVS must catch. Every row of signoff/cobias.toml simulates the core and the level shifters from their extractions (capacitance only), and the DAC from its schematic.

The replica's mismatch against MCS is the main open risk of the layout. With the cascodes the nominal ratio is 0.02 % at tt, and most of the spread comes from the op-amp's offset, which moves MCS by about 1.4 % per mV. On the extracted core the 5 samples of the mirror row give -1.49 to +1.34 % against the -2.0 to 5.5 % window (`signoff sim signoff/cobias_core.toml mirror --corner tt`).

## Commands

```
make sim CORNER=ss TEMP=85 VDDH=4.5   # the whole macro on transistors: codes 0 and 255 after power-up
make noise CODE=255 RESET=1           # bias-current noise at a code, loop opened by reset (RESET=0 closed)
make trim RS=1750 CORNER=ff SEED=7    # trim one sensor; prints the code and the sensor drop before and after
make model CORNER=tt                  # the model bench at one corner, with its model.json
make block BENCH=dac_transfer         # one block bench of signoff/cobias.toml
make extract CORNER=tt                # extract the core, then the noise bench on it
make check                            # the tests, then make signoff (both configurations, on the drawn core)
make datasheet                        # doc/datasheet.md, its plots and the results above, from the last make signoff
make layout                           # build/layout/cobias_core.gds from the Magic scripts
make crossings                        # the five crossings, outside CI, into doc/crossings.md
make layout-png                       # doc/layout.png from the GDS, with KLayout
```

The simulation targets run `signoff sim` on crossings/cobias_process.toml, which adds the bare process corners ss, ff, sf and fs (5 V, 27 C, typical passives, VDDL 1.8 V) to the sign-off corners tt, ss_cold and ff_hot. TEMP, VDDH and VDDL change the corner's conditions, and a comma makes a sweep (TEMP=0,85). `signoff sim` holds every row of the bench to the conditions run, also a row stated at tt only, and exits with 1 when one is missed. JOBS sets its cores.

`make trim` at ss_cold or ff_hot runs the trim bench through `signoff sim`, because only the sign-off command swaps the kit's passives against the transistors. There SEED=7 gives two mismatch samples (seeds 70001 and 70002). At every other corner cobias/trim.py runs on its own, in one ngspice with the leaf cells' schematics and at most one mismatch sample. The core's block benches read its schematic devices by name, so `make block` runs them with `--schematic`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with libngspice, the sky130A PDK under PDK_ROOT, Magic and Netgen for the layout, KLayout's Python module ($PYTHON_EXE) for the layout plot, GNU make and Python 3.11 with pytest, numpy and scipy (the model and the trim yield). `make datasheet` also needs matplotlib for its plots, which CI does not draw. .ci/run installs what is used and runs `make check`.
