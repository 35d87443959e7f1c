fourier coefficients with missing or garbled inputs

V1 s1 0 sin(0 0.5 1meg)
V40 s40 s1 sin(0 5m 3meg)
R40 s40 0 1k

.control
set num_threads=1
tran 2n 12u 2u 2n
linearize v(s40)
let last = length(time) - 2

* fourier_hz is never set
let fourier_time = time[0,last]
let fourier_signal = v(s40)[0,last]
.include measure_fourier.inc
let missing_hz = fourier_h1

* last sample kept
let fourier_hz = 1meg
let fourier_time = time
let fourier_signal = v(s40)
.include measure_fourier.inc
let last_kept = fourier_h1

* 9.5 periods
let fourier_time = time[0,4749]
let fourier_signal = v(s40)[0,4749]
.include measure_fourier.inc
let half_period = fourier_h1

* signal one sample shorter than its time
let fourier_time = time[0,last]
let fourier_signal = v(s40)[1,last]
.include measure_fourier.inc
let short_signal = fourier_h1

let fourier_signal = v(s40)[0,last]
.include measure_fourier.inc
let repaired = fourier_h1

print missing_hz
print last_kept
print half_period
print short_signal
print repaired
.endc
.end
