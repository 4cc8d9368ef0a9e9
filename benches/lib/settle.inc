* settled time of settle_signal, a transient vector: the first point after the last one outside
* a 5% band around its final value, printed as t_settle_us
.control
let settle_last = length(settle_signal) - 1
let settle_final = settle_signal[settle_last]
let settle_outside = abs(settle_signal - settle_final) gt 0.05*abs(settle_final)
let settle_place = vecmax(settle_outside*vector(length(settle_signal)))
let t_settle_us = 1e6*time[min(settle_place + 1, settle_last)]
.endc
