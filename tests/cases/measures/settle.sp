settle time of known piecewise-linear signals

* a rings and crosses 1.01 V for the last time at 2.45475 us (final 1.0 V, band 10 mV)
Va a 0 pwl(0 0 0.5u 1.5 1.0u 0.7 1.5u 1.2 2.505u 1.0 4u 1.0)
* b comes from below and crosses 0.495 V for the last time at 1.18475 us (final 0.5 V, band 5 mV)
Vb b 0 pwl(0 0 0.5u 0.6 0.8u 0.4 1.205u 0.5 4u 0.5)
* c stays within 3 mV of its final value
Vc c 0 pwl(0 0.8 1u 0.803 2u 0.797 4u 0.8)
Ra a 0 1k
Rb b 0 1k
Rc c 0 1k

.control
set num_threads=1
tran 10n 4u 0 1n
* samples on a 10 ns grid, so the last ones out of band are at 2.45 us (a) and 1.18 us (b)
linearize v(a) v(b) v(c)

let settle_a = v(a)
let settle_b = v(a)
let settle_band_a = 10m
let settle_band_b = 10m
.include measure_settle.inc
let a_alone = settle_time

let settle_a = v(b)
let settle_b = v(c)
let settle_band_a = 5m
let settle_band_b = 10m
.include measure_settle.inc
let b_first = settle_time

let settle_a = v(c)
let settle_b = v(b)
let settle_band_a = 10m
let settle_band_b = 5m
.include measure_settle.inc
let b_second = settle_time

let settle_a = v(a)
let settle_b = v(b)
let settle_band_a = 10m
let settle_band_b = 5m
.include measure_settle.inc
let late_a = settle_time

let settle_a = v(b)
let settle_b = v(a)
let settle_band_a = 5m
let settle_band_b = 10m
.include measure_settle.inc
let late_b = settle_time

let settle_a = v(c)
let settle_b = v(c)
let settle_band_a = 10m
let settle_band_b = 10m
.include measure_settle.inc
let never_out = settle_time

print a_alone b_first b_second late_a late_b never_out
.endc
.end
