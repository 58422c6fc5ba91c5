| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sensor drop after trim less 420 mV | at least -2, at most 2 | 1.8 | mV | ss_cold rs=1750 | -1.5 | 1.8 | met on the schematic |
| Overhead power | at most 2.7 | 0.236 | mW | tt | 0.236 | 0.236 | met on the schematic |
| Largest gate-source in the level shifter | at most 5.5 | 5.51 | V | ff_hot | 4.5 | 5.51 | missed on the schematic |
| Model noise against transistors | at least -15, at most 15 |  | % |  |  |  | not measured |
