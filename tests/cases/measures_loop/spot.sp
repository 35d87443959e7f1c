spot noise of a resistor behind a capacitor, read by index

* 1 kohm at 27 C (4.0710 nV/rtHz) low-passed at 100 kHz by 1.5915 nF, so 2.8786 nV/rtHz at 100 kHz
* and 0.40508 nV/rtHz at 1 MHz
Iin 0 n dc 0 ac 1
R1 n 0 1k
C1 n 0 1.5915494n

.control
set num_threads=1
op
noise v(n) iin dec 20 10k 10meg
setplot noise1

let spot_spectrum = onoise_spectrum
let spot_index = 20
let spot_hz = 100k
.include measure_spot.inc
let at_100khz = spot_value
let f_100khz = spot_frequency

let spot_index = 40
let spot_hz = 1meg
.include measure_spot.inc
let at_1mhz = spot_value
let f_1mhz = spot_frequency

* an index one off or past the sweep
let spot_index = 21
let spot_hz = 100k
.include measure_spot.inc
let index_off = spot_value

let spot_index = 61
let spot_hz = 10meg
.include measure_spot.inc
let past_sweep = spot_value

* a spectrum from another sweep
let spot_spectrum = onoise_spectrum[0,30]
let spot_index = 20
.include measure_spot.inc
let short_spectrum = spot_value

print at_100khz f_100khz at_1mhz f_1mhz
print index_off
print past_sweep
print short_spectrum

* 10 points a decade put 1 MHz at index 20, so the 100 kHz read there must fail
noise v(n) iin dec 10 10k 10meg
setplot noise3
let spot_spectrum = onoise_spectrum
let spot_index = 20
let spot_hz = 100k
.include measure_spot.inc
let coarse_100khz = spot_value
let spot_hz = 1meg
.include measure_spot.inc
let coarse_1mhz = spot_value
print coarse_100khz
print coarse_1mhz

* spot_spectrum is not set in this plot
noise v(n) iin dec 20 10k 10meg
setplot noise5
let spot_index = 20
let spot_hz = 100k
.include measure_spot.inc
let missing = spot_value
print missing
.endc
.end
