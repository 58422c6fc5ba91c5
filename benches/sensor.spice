* The sensor is noiseless and its current is read by a unity CCVS, so .noise at isense is the
* bias-current noise alone in A/rtHz.
Rsensor iout sense {rs} noisy=0
Vsense sense 0 0
Hsense isense 0 Vsense 1
Cpad iout 0 5p
