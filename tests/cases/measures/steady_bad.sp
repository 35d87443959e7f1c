settle time against the steady waveform with missing or garbled inputs

R1 x 0 1k
V1 x 0 0

.control
set num_threads=1
op
setplot new
let time = vector(1000) * 5n
settype time time
setscale time
let tone = 0.6 + 0.1 * sin(2 * pi * 1meg * time)
let steady_period = 1u
let steady_fraction = 0.01

* steady_b is never set
let steady_a = tone
.include measure_steady.inc
let missing_b = steady_settle

let steady_b = tone
let steady_fraction = -0.01
.include measure_steady.inc
let negative_fraction = steady_settle

let steady_fraction = 0.01
let steady_period = 1.0025u
.include measure_steady.inc
let broken_period = steady_settle

let steady_period = 2u
.include measure_steady.inc
let short_record = steady_settle

let steady_period = 1u
let steady_b = tone[0,500]
.include measure_steady.inc
let short_b = steady_settle

* still moving in the period before the last one
let steady_b = tone + 9m * (time lt 3.3u)
.include measure_steady.inc
let unsettled = steady_settle

let steady_b = tone + 9m * (time lt 1.0025u)
.include measure_steady.inc
let repaired = steady_settle

print missing_b
print negative_fraction
print broken_period
print short_record
print short_b
print unsettled
print repaired
.endc
.end
