settle time against the steady waveform of known tone records

R1 x 0 1k
V1 x 0 0

.control
set num_threads=1
op
setplot new
let time = 10u + vector(1000) * 5n
settype time time
setscale time
let tone = sin(2 * pi * 1meg * (time - 10u))
let steady_period = 1u
let steady_fraction = 0.01

* 0.6 V plus 0.1 V of tone, so the 1 % band is 5 to 7 mV. 9 mV is always out and 3 mV always in
let early = 0.6 + 0.1 * tone + 9m * ((time - 10u) ge 0.5025u) * ((time - 10u) lt 1.5025u)
let late = 0.6 - 0.1 * tone + 9m * ((time - 10u) lt 2.2025u)
let small = 0.6 + 0.1 * tone + 3m * ((time - 10u) lt 3u)
let quiet = 0.6 + 0.1 * tone

* last samples out of band at 1.5 us (early) and 2.2 us (late)
let steady_a = early
let steady_b = late
.include measure_steady.inc
let late_second = steady_settle

let steady_a = late
let steady_b = early
.include measure_steady.inc
let late_first = steady_settle

let steady_a = early
let steady_b = quiet
.include measure_steady.inc
let early_alone = steady_settle

let steady_a = small
let steady_b = quiet
.include measure_steady.inc
let never_out = steady_settle

* the same 9 mV against a 2 % band stays in
let steady_a = late
let steady_b = quiet
let steady_fraction = 0.02
.include measure_steady.inc
let wide_band = steady_settle

* 4.5 mV on a 0.3 V level leaves a 0.5 % band until 2.2 us
let steady_a = 0.3 + 4.5m * ((time - 10u) lt 2.2025u)
let steady_b = quiet
let steady_fraction = 0.005
.include measure_steady.inc
let narrow_band = steady_settle

print late_second late_first early_alone never_out wide_band narrow_band
.endc
.end
