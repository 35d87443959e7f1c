zifamp whole circuit at gain 16, and the gain step both ways while a tone is amplified
* highgain is high from the start, so g16 rises at the first clock edge after done. it falls at 26.25 us and
* rises again at 31.25 us, each a whole number of tone periods before the next change

.include ../spice/zifamp.spice
.include zifamp_cal_logic.inc
.include bench_top.inc

* en starts low, where the outputs, the network and stage 1 float together. 10 gohm on every node gives
* them a dc level: without it the operating point of a mismatch sample at tt put volts across the network's
* units and the transient stopped
.options rshunt=1e10

* mixer, 12.5 mV peak differential from 21 us, about 0.36 Vpp at the outputs at gain 16
Vip mixp 0 sin({vicm} 6.25m 1meg 21u)
Vin mixn 0 sin({vicm} -6.25m 1meg 21u)
Rsp mixp inp 100
Rsn mixn inn 100

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
Vhighgain highgain 0 pwl(0 {vdd} 26u {vdd} 26.001u 0 31u 0 31.001u {vdd})
Vtrack track 0 0
Vrate1 rate1 0 0
Vrate0 rate0 0 0
Xlogic vddl 0 clk en q highgain track rate1 rate0 sh cclk chop half done g16 t5 t4 t3 t2 t1 t0 zifamp_cal_logic

.tran 5n 36.25u
.save v(vdd) v(inp) v(inn) v(outp) v(outn) v(done) v(g16) v(vcmref) i(vdd)

.control
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let g16_level = v(g16) / v(vdd)
meas tran t_g16_rise when g16_level=0.5 rise=1
meas tran t_g16_fall when g16_level=0.5 fall=1
meas tran t_g16_again when g16_level=0.5 rise=2

* gain 16 before the first change, gain 4 in the last two periods before the second
meas tran vin_pp pp vin from=24u to=26u
meas tran vout_pp pp vout from=24u to=26u
meas tran vin_low_pp pp vin from=29.2u to=31.2u
meas tran vout_low_pp pp vout from=29.2u to=31.2u
meas tran idd avg i(vdd) from=24u to=26u
meas tran vcm_avg avg vcm from=24u to=26u
meas tran vref_avg avg v(vcmref) from=24u to=26u
let gain_vv = vout_pp / vin_pp
let gain_low_vv = vout_low_pp / vin_low_pp
let idd_ma = abs(idd) * 1e3
let vcm_err_mv = abs(vcm_avg - vref_avg) * 1e3
let t_g16_us = t_g16_rise * 1e6
print gain_vv gain_low_vv idd_ma vcm_err_mv t_g16_us

* each step on a 5 ns grid from the change to the next one, 200 points a period
set run_plot = $curplot
let step_starts = vector(2)
let step_starts[0] = t_g16_fall
let step_starts[1] = t_g16_again
let step_ends = vector(2)
let step_ends[0] = t_g16_again
let step_ends[1] = time[length(time) - 1]
foreach step_index 0 1
  setplot $run_plot
  let step_from = step_starts[$step_index]
  let step_points = floor((step_ends[$step_index] - step_from) / 5n)
  setplot new
  let time = {$run_plot}.step_from + vector({$run_plot}.step_points) * 5n
  settype time time
  setscale time
  let steady_a = interpolate({$run_plot}.v(outp))
  let steady_b = interpolate({$run_plot}.v(outn))
  let steady_period = 1u
  let steady_fraction = 0.01
  .include measure_steady.inc
  let t_step_us = steady_settle * 1e6
  print t_step_us
end
.endc
.end
