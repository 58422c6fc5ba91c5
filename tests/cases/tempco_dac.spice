* A made-up DAC whose current moves with temperature: k0 per kelvin at code 0, and at code 255 k255 per kelvin
* plus a bow q (T - 27)(T - 85) that leaves 85 C alone
.subckt cobias_dac VSS IREF NBIAS OUT D7 D6 D5 D4 D3 D2 D1 D0
Bout OUT VSS I = 1e-5*(1 + ({k0} + ({k255} - {k0})*v(d7)/{vdd})*(temper - 27) + {q}*v(d7)/{vdd}*(temper - 27)*(temper - 85))
Riref IREF VSS 100k
.ends cobias_dac
