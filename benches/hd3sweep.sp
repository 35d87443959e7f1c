zifamp third harmonic against output amplitude, 1 MHz

.include ../spice/zifamp.spice
.include bench_code.inc

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iib vdd ibias 10u
Rib vdd ibias 10meg
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcmref 500

* 0.06875 V peak a side at the mixer per volt of differential output peak to peak, behind its 100 ohm
.param vout_pp_target = 1
Vip mixp 0 sin({vicm} {0.06875 * vout_pp_target} 1meg 0)
Vin mixn 0 sin({vicm} {-0.06875 * vout_pp_target} 1meg 0)
Rsp mixp inp 100
Rsn mixn inn 100

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
CLp outp 0 1p
CLn outn 0 1p

.options klu=0
.save v(outp) v(outn)

.control
let sweep_vout_pp = vector(7)
let sweep_hd3_dbc = vector(7)
let point = 0
foreach target 0.25 0.5 0.75 1.0 1.25 1.5 1.75
  alterparam vout_pp_target = $target
  reset
  tran 2n 15u 5u 2n
  linearize v(outp) v(outn)

  * fourier coefficients over exactly 10 periods, the last sample left out
  let last = length(time) - 2
  let fourier_time = time[0,last]
  let fourier_signal = v(outp)[0,last] - v(outn)[0,last]
  let fourier_hz = 1e6
  .include measure_fourier.inc
  let vout_pp = 2 * fourier_h1
  let hd3_dbc = fourier_hd3_dbc
  print vout_pp hd3_dbc
  let index = const.point
  let const.sweep_vout_pp[index] = vout_pp
  let const.sweep_hd3_dbc[index] = hd3_dbc
  let const.point = const.point + 1
end

setplot new
let vout_pp = const.sweep_vout_pp
let hd3_dbc = const.sweep_hd3_dbc
setscale vout_pp
set wr_singlescale
set wr_vecnames
wrdata hd3_sweep.dat hd3_dbc
.endc
.end
