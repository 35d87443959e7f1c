settle time with missing or garbled inputs

Va a 0 pwl(0 0 0.5u 1.5 1.0u 0.7 1.5u 1.2 2.505u 1.0 4u 1.0)
Vb b 0 pwl(0 0 0.5u 0.6 0.8u 0.4 1.205u 0.5 4u 0.5)
Ra a 0 1k
Rb b 0 1k

.control
set num_threads=1
tran 10n 4u 0 1n
linearize v(a) v(b)

* settle_b is never set
let settle_a = v(a)
let settle_band_a = 10m
let settle_band_b = 10m
.include measure_settle.inc
let missing_b = settle_time

let settle_b = v(b)
let settle_band_b = -5m
.include measure_settle.inc
let negative_band = settle_time

let settle_band_b = 5m
let settle_b = v(b)[0,100]
.include measure_settle.inc
let short_b = settle_time

let settle_b = v(b)
.include measure_settle.inc
let repaired = settle_time

print missing_b
print negative_band
print short_b
print repaired
.endc
.end
