comparator offset from a ramp of 0.5 mV per 100 ns cycle and a q of known edges

* the input ramps from -15 mV at 1 us to +15 mV at 7 us, so the edge at 1 us + k * 100 ns sees -15 mV + k * 0.5 mV
Vin in 0 pwl(0 -15m 1u -15m 7u 15m 8u 15m)
* early crosses 0.6 V 3 ns after the 23rd edge from the first (-3.5 mV), late 90 ns after it, next 3 ns after the 24th
Vearly early 0 pwl(0 0 3.302u 0 3.304u 1.2 8u 1.2)
Vlate late 0 pwl(0 0 3.389u 0 3.391u 1.2 8u 1.2)
Vnext next 0 pwl(0 0 3.402u 0 3.404u 1.2 8u 1.2)
* high is high before the ramp, never stays low
Vhigh high 0 1.2
Vnever never 0 0
Rin in 0 1k
Rearly early 0 1k
Rlate late 0 1k
Rnext next 0 1k
Rhigh high 0 1k
Rnever never 0 1k

.control
set num_threads=1
tran 1n 8u 0 1n

let flip_input = v(in)
let flip_high = 1.2
let flip_edge = 1u
let flip_period = 100n
let flip_edges = 60

let flip_q = v(early)
.include measure_flip.inc
let early_level = flip_level
let flip_q = v(late)
.include measure_flip.inc
let late_level = flip_level
let flip_q = v(next)
.include measure_flip.inc
let next_level = flip_level
let flip_q = v(high)
.include measure_flip.inc
let high_level = flip_level
let flip_q = v(never)
.include measure_flip.inc
let never_level = flip_level

print early_level late_level next_level high_level never_level
.endc
.end
