# Level shifter gate-source, attempt 2: NMOS keepers

The first cut's shifter was kept and two cross-coupled 5 V nfets (w = 1, l = 0.5) were added from each output to VSS, gated by the other output, so that the low output stays held until its partner has fallen.

Run: the same edge probe as attempt 1, at tt, ss_cold and ff_hot.

| Corner | Pull-up gate-source (V) | OUT minimum (V) | OUTB minimum (V) | OUTB maximum (V) |
|---|---|---|---|---|
| tt | 5.133 | -0.133 | -0.076 | 5.074 |
| ss_cold | 4.634 | -0.134 | -0.053 | 4.577 |
| ff_hot | 5.627 | -0.127 | -0.104 | 5.566 |

The undershoot fell from about 0.57 V to 0.13 V, so no junction is forward-biased beyond 0.3 V. The rest came from the keeper weakening as its gate falls, and from the input edge kicking the high output 66 mV above VDDH through MN1's gate-drain overlap.
