* PEAK EXCURSION
* Included inside a .control block after a transient, with peak_vector set to a vector, peak_base
* to the level it moves about (a vector name or a number), and peak_from and peak_to to the window.
* Leaves peak_value, the larger of the excursions above and below peak_base.
meas tran peak_high max $peak_vector from=$peak_from to=$peak_to
meas tran peak_low min $peak_vector from=$peak_from to=$peak_to
let peak_value = peak_high - $peak_base
if $peak_base - peak_low > peak_value
  let peak_value = $peak_base - peak_low
end
