comparator offset from a ramp with missing or garbled inputs

Vin in 0 pwl(0 -15m 1u -15m 7u 15m 8u 15m)
Vq q 0 pwl(0 0 3.302u 0 3.304u 1.2 8u 1.2)
Rin in 0 1k
Rq q 0 1k

.control
set num_threads=1
tran 1n 8u 0 1n

* flip_input is never set
let flip_q = v(q)
let flip_high = 1.2
let flip_edge = 1u
let flip_period = 100n
let flip_edges = 60
.include measure_flip.inc
let missing_input = flip_level

let flip_input = v(in)
let flip_period = 0
.include measure_flip.inc
let period_zero = flip_level

let flip_period = 100n
let flip_edges = 71
.include measure_flip.inc
let edges_past_end = flip_level

let flip_edges = 60
let flip_q = v(q)[0,999]
.include measure_flip.inc
let short_q = flip_level

let flip_q = v(q)
.include measure_flip.inc
let flip_repaired = flip_level

print missing_input
print period_zero
print edges_past_end
print short_q
print flip_repaired
.endc
.end
