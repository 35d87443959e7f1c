zifamp third harmonic at 1 vpp differential output, 1 MHz, gain 16

.include ../spice/zifamp.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iib vdd ibias 10u
Rib vdd ibias 10meg
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcmref 500

* logic inputs held, gain 16
Vsh sh 0 0
Vcclk cclk 0 0
Vchop chop 0 0
Vhalf half 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vg16 g16 0 {vdd}

* 68.75 mVpp at the mixer gives 62.5 mVpp at the pins behind its 100 ohm
Vip mixp 0 sin({vicm} 17.1875m 1meg 0)
Vin mixn 0 sin({vicm} -17.1875m 1meg 0)
Rsp mixp inp 100
Rsn mixn inn 100

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
CLp outp 0 1p
CLn outn 0 1p

.options klu=0
.tran 2n 15u 5u 2n
.save v(outp) v(outn)

.control
run
linearize v(outp) v(outn)

* fourier coefficients over exactly 10 periods, the last sample left out
let last = length(time) - 2
let fourier_time = time[0,last]
let fourier_signal = v(outp)[0,last] - v(outn)[0,last]
let fourier_hz = 1e6
.include measure_fourier.inc
let vout_pp = 2 * fourier_h1
let window_us = (fourier_time[last] - fourier_time[0]) * 1e6
print window_us vout_pp

* the row is stated at 1 vpp, and a loss of gain would flatter hd3
if abs(vout_pp - 1) le 0.05
  let hd3_dbc = fourier_hd3_dbc
  print hd3_dbc
else
  echo hd3 withheld: vout_pp is not within 5 % of the 1 Vpp at which the row is stated
end
.endc
.end
