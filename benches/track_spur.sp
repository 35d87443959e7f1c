zifamp spurs of the tracking comparator at 1 vpp differential output, 1 MHz
* calibration ends near 20.25 us. the tone and track both start at 21 us with rate 0 (m = 4), so the
* comparator fires once in every microsecond and chop toggles every other one. benches/spur.py takes the
* spectrum of the differential output over the 24 whole periods from 26 us

.include ../spice/zifamp.spice
.include zifamp_cal_logic.inc
.include bench_top.inc

* en starts low, where the outputs, the network and stage 1 float together. 10 gohm on every node gives
* them a dc level, as in the calibrate bench
.options rshunt=1e10

* 275 mVpp at the mixer gives 250 mVpp at the pins behind its 100 ohm, and 1 Vpp at the outputs
Vip mixp 0 sin({vicm} 68.75m 1meg 21u)
Vin mixn 0 sin({vicm} -68.75m 1meg 21u)
Rsp mixp inp 100
Rsn mixn inn 100

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
Vhighgain highgain 0 0
Vtrack track 0 pwl(0 0 21u 0 21.001u {vdd})
Vrate1 rate1 0 0
Vrate0 rate0 0 0
Xlogic vddl 0 clk en q highgain track rate1 rate0 sh cclk chop half done g16 t5 t4 t3 t2 t1 t0 zifamp_cal_logic

.tran 5n 50u
.save v(vdd) v(outp) v(outn) v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
run
let level = v(vdd)[0] / 2
meas tran t_done when v(done)=$&level rise=1
let t_done_us = t_done * 1e6

* code bits that move while the tone is analysed
let spur_moves = 0
foreach bit t5 t4 t3 t2 t1 t0
  meas tran bit_high max v($bit) from=26u to=50u
  meas tran bit_low min v($bit) from=26u to=50u
  let spur_moves = spur_moves + ((bit_high - bit_low) gt level)
end
print t_done_us spur_moves

* differential output on a uniform 5 ns grid of whole periods, the last sample left out
set run_plot = $curplot
setplot new
let time = 26u + vector(4800) * 5n
settype time time
setscale time
let vout = interpolate({$run_plot}.v(outp)) - interpolate({$run_plot}.v(outn))
set wr_singlescale
set wr_vecnames
wrdata track_spur.dat vout
setplot $run_plot
.endc
.end
