* known excursions for the peak measure of the benches
.param high=3 low=-5

* A level of 1 V that rises by high and falls by low in turn, with a larger spike outside the window.
Vsignal signal 0 pwl(0 1 1u 1 2u {1+high} 3u 1 4u {1+low} 5u 1 6u 1 7u 100 8u 1)
Rsignal signal 0 1k
.tran 10n 9u
.control
run
set peak_vector = v(signal)
set peak_base = 1
set peak_from = 0.5u
set peak_to = 5.5u
.include ../../benches/peak.spice
let excursion = peak_value
print excursion
.endc
