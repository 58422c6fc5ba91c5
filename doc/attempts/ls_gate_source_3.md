# Level shifter gate-source, attempt 3: keepers, pull-up resistor, input filter and small pull-downs

The keepers of attempt 2 stay. The pull-ups' sources are fed through a 90 kOhm poly resistor that carries no current at rest but lowers their source while the latch flips. A 60 kOhm, 40 fF filter at the pin makes every pin edge about 2.4 ns, so the pull-downs turn on slowly, and the pull-downs were shrunk to w = 1, l = 0.5, the least channel charge that still flips the latch at VDDL 1.14 V at ss_cold.

Runs: a sweep of pull-down width (0.42 to 4 um), pull-up length (0.5 to 2 um), resistor (10 to 200 kOhm), keeper width (0.42 to 2 um), pin edges of 0.1, 1 and 10 ns, cascodes on VDDL between the pull-downs and the outputs, and a compensating capacitor from each cascode's source to its drain (0.3 to 1.5 fF), at tt, ss_cold, ff_hot, ff 5.5 V 0 C, ss 4.5 V 85 C and ff 4.5 V 85 C. Then the block bench ls_switch through `signoff sim` at the three corners:

| Corner | ls_vgs_max_v (V) | ls_undershoot_v (V) | ls_forward_v (V) |
|---|---|---|---|
| tt | 5.016 | 0.114 | 0.114 |
| ss_cold | 4.516 | 0.101 | 0.101 |
| ff_hot | 5.514 | 0.099 | 0.099 |

No design of the sweep came closer than 4.5 mV over 5.5 V at ff_hot (cascodes with a 0.3 fF compensating capacitor). The cascodes gave 5.508 V but left a node between each pull-down and its cascode that only leakage defines, and with the keepers the trim bench's operating point at gmin 1e-16 S failed at ss_cold (1.05 kOhm, sample 8), so they were dropped. The pull-down lifts the high output as its channel forms (its drain's share of the channel charge), and the keeper on the other side then sees that output on its gate with its drain at VSS.

At VDDH = 5.5 V every 5 V device whose gate is driven from rail to rail already holds exactly 5.5 V at rest, so any charge that switching moves onto a node beyond a rail exceeds the limit. Only a shifter supply below VDDH would leave room, and that needs a static current the plan does not give the shifters.
