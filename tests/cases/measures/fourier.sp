fourier coefficients of known 1 MHz tones with a third harmonic

* 0.5 V fundamental, third harmonic 5 mV (-40 dBc), 158.114 uV (-70 dBc) or 5 mV in anti-phase
V1 s1 0 sin(0 0.5 1meg)
V40 s40 s1 sin(0 5m 3meg)
V70 s70 s1 sin(0 158.11388u 3meg)
Vanti santi s1 sin(0 -5m 3meg)
* fundamental at 90 degrees, third harmonic at -40 dBc and 30 degrees
Vc1 c1 0 sin(0 0.5 1meg 0 0 90)
Vc3 c3 c1 sin(0 5m 3meg 0 0 30)
R40 s40 0 1k
R70 s70 0 1k
Ranti santi 0 1k
Rc3 c3 0 1k

.control
set num_threads=1
tran 2n 12u 2u 2n
linearize v(s40) v(s70) v(santi) v(c3)

* 10 periods from 2 us, the last sample left out
let last = length(time) - 2
let fourier_time = time[0,last]
let fourier_hz = 1meg

let fourier_signal = v(s40)[0,last]
.include measure_fourier.inc
let h1_40 = fourier_h1
let h3_40 = fourier_h3
let hd3_40 = fourier_hd3_dbc

let fourier_signal = v(s70)[0,last]
.include measure_fourier.inc
let h1_70 = fourier_h1
let hd3_70 = fourier_hd3_dbc

let fourier_signal = v(santi)[0,last]
.include measure_fourier.inc
let h1_anti = fourier_h1
let hd3_anti = fourier_hd3_dbc

let fourier_signal = v(c3)[0,last]
.include measure_fourier.inc
let h1_phase = fourier_h1
let hd3_phase = fourier_hd3_dbc

print h1_40 h3_40 hd3_40 h1_70 hd3_70 h1_anti hd3_anti h1_phase hd3_phase
.endc
.end
