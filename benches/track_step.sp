zifamp offset tracking on transistors: the code held with a quiet input, then a dc step removed
* calibration ends near 20.25 us and track rises at 21 us with rate 0 (m = 4). the input stays quiet until
* 45 us, so the code must hold for 24 us, then the mixer steps by 4.4 mV, which is 4 mV at the pins behind
* its 100 ohm. the residual at the pins is read 80 us after the step

.include ../spice/zifamp.spice
.include zifamp_cal_logic.inc
.include bench_top.inc

* en starts low, where the outputs, the network and stage 1 float together. 10 gohm on every node gives
* them a dc level, as in the calibrate bench
.options rshunt=1e10

* quiet mixer, then +4.4 mV differential from 45 us
Vip mixp 0 pwl(0 {vicm} 45u {vicm} 45.01u {vicm + 2.2m})
Vin mixn 0 pwl(0 {vicm} 45u {vicm} 45.01u {vicm - 2.2m})
Rsp mixp inp 100
Rsn mixn inn 100

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
Vhighgain highgain 0 0
Vtrack track 0 pwl(0 0 21u 0 21.001u {vdd})
Vrate1 rate1 0 0
Vrate0 rate0 0 0
Xlogic vddl 0 clk en q highgain track rate1 rate0 sh cclk chop half done g16 t5 t4 t3 t2 t1 t0 zifamp_cal_logic

.tran 10n 125u
.save v(vdd) v(inp) v(inn) v(outp) v(outn) v(done) v(chop) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
run
let vout = v(outp) - v(outn)
let vpins = v(inp) - v(inn)
let level = v(vdd)[0] / 2
meas tran t_done when v(done)=$&level rise=1

* code bits that move while the input is quiet, from the rise of track to the step
let hold_moves = 0
foreach bit t5 t4 t3 t2 t1 t0
  meas tran bit_high max v($bit) from=21u to=45u
  meas tran bit_low min v($bit) from=21u to=45u
  let hold_moves = hold_moves + ((bit_high - bit_low) gt level)
end

* residual at the pins, the output's mean over the last pair of windows over the gain
meas tran step_pins avg vpins from=123u to=125u
meas tran vout_end avg vout from=123u to=125u
let step_pins_mv = step_pins * 1e3
let track_residual_mv = abs(vout_end) / 4 * 1e3
let t_done_us = t_done * 1e6

* signed trim code at the end, positive when the magnitude goes to trimp
let n = length(time) - 1
let code_bits = vector(6)
let code_bits[0] = v(t5)[n]
let code_bits[1] = v(t4)[n]
let code_bits[2] = v(t3)[n]
let code_bits[3] = v(t2)[n]
let code_bits[4] = v(t1)[n]
let code_bits[5] = v(t0)[n]
let code_threshold = v(vdd)[n] / 2
.include measure_code.inc
print t_done_us hold_moves step_pins_mv track_residual_mv trim_code

* the step's record for the datasheet on a 100 ns grid
set run_plot = $curplot
setplot new
let time = vector(1251) * 100n
settype time time
setscale time
let vdd = interpolate({$run_plot}.v(vdd))
let vout = interpolate({$run_plot}.vout)
let t5 = interpolate({$run_plot}.v(t5))
let t4 = interpolate({$run_plot}.v(t4))
let t3 = interpolate({$run_plot}.v(t3))
let t2 = interpolate({$run_plot}.v(t2))
let t1 = interpolate({$run_plot}.v(t1))
let t0 = interpolate({$run_plot}.v(t0))
set wr_singlescale
set wr_vecnames
wrdata track_step.dat vdd vout t5 t4 t3 t2 t1 t0
setplot $run_plot
.endc
.end
