zifamp input-referred noise in closed loop, code 0

.include ../spice/zifamp.spice
.include bench_code.inc
.options klu=0
* the split miller plates float at dc while g16 is high, and the operating point at ss_cold then fails
* without a path to ground on every node
.options rshunt=1e10

* supplies and references
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iib vdd ibias 10u
Rib vdd ibias 10meg
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcmref 500

* mixer, differential drive from vd, its 100 ohm noiseless so the figure is referred to the emf
Vd vd 0 dc 0 ac 1
Eip mixp 0 vd 0 0.5
Vicmp mixpc mixp {vicm}
Ein mixn 0 vd 0 -0.5
Vicmn mixnc mixn {vicm}
Rsp mixpc inp 100 noisy=0
Rsn mixnc inn 100 noisy=0

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
CLp outp 0 1p
CLn outn 0 1p

* a lone 1 kohm rppd unit, to show that the kit's resistors are noisy in .noise
Ichk 0 chk dc 0 ac 1
XRchk chk 0 0 rppd w=2u l=7.42u

.control
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
noise v(outp,outn) vd dec 20 10k 10meg
setplot noise1

* 20 points a decade from 10 kHz put 100 kHz at index 20 and 1 MHz at index 40
let spot_spectrum = inoise_spectrum
let spot_index = 20
let spot_hz = 100k
.include measure_spot.inc
let f_100khz = spot_frequency
let vn_100khz_nv = spot_value * 1e9
let spot_index = 40
let spot_hz = 1meg
.include measure_spot.inc
let f_1mhz = spot_frequency
let vn_1mhz_nv = spot_value * 1e9
print f_100khz f_1mhz vn_1mhz_nv vn_100khz_nv

* input-referred spectrum for the datasheet
set wr_singlescale
set wr_vecnames
wrdata noise_input.dat inoise_spectrum

noise v(chk) ichk lin 3 0.9meg 1.1meg
setplot noise3
let spot_spectrum = onoise_spectrum
let spot_index = 1
let spot_hz = 1meg
.include measure_spot.inc
let rppd_1k_nv = spot_value * 1e9
print rppd_1k_nv

* gain 16
alter vg16 dc = $vdd_value
op
noise v(outp,outn) vd dec 20 10k 10meg
setplot noise5
let spot_spectrum = inoise_spectrum
let spot_index = 40
let spot_hz = 1meg
.include measure_spot.inc
let vn_1mhz_g16_nv = spot_value * 1e9
let spot_index = 20
let spot_hz = 100k
.include measure_spot.inc
let vn_100khz_g16_nv = spot_value * 1e9
print vn_1mhz_g16_nv vn_100khz_g16_nv
wrdata noise_input_g16.dat inoise_spectrum
.endc
.end
