# Level shifter gate-source, attempt 1: make before break

The single input inverter was replaced by two inverters that rise fast and fall slowly (pull-ups 2/0.5, pull-downs 0.42/2), with MN1 driven from the second one, so that each pull-down would turn on before the other turned off and hold its output at VSS while the partner fell.

Run: the edge probe of cobias_ls (1 ns pin edge, 15 fF on OUT, 2 fF on OUTB) through `signoff sim` at tt, ss_cold and ff_hot.

| Corner | Pull-up gate-source (V) | OUT minimum (V) | OUTB minimum (V) |
|---|---|---|---|
| tt | 5.262 | -0.262 | -0.021 |
| ss_cold | 4.749 | -0.249 | -0.017 |
| ff_hot | 5.742 | -0.242 | -0.024 |

OUTB no longer undershot, but OUT did. On the rising input edge the slow fall of INB still took MN2 below threshold about 1 ns before MN1 turned on, so the order depended on a race between two inverters and was lost.
