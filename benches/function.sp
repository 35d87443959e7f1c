zifamp whole circuit: power-up, calibration, then a 1 MHz tone

.include ../spice/zifamp.spice
.include zifamp_cal_logic.inc
.include bench_top.inc

* en starts low, where the outputs, the network and stage 1 float together. 10 gohm on every node gives
* them a dc level: without it the operating point of a mismatch sample at tt put volts across the network's
* units and the transient stopped
.options rshunt=1e10

* mixer, 50 mV peak differential from 21 us
Vip mixp 0 sin({vicm} 25m 1meg 21u)
Vin mixn 0 sin({vicm} -25m 1meg 21u)
Rsp mixp inp 100
Rsn mixn inn 100

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
Vhighgain highgain 0 0
Vtrack track 0 0
Vrate1 rate1 0 0
Vrate0 rate0 0 0
Xlogic vddl 0 clk en q highgain track rate1 rate0 sh cclk chop half done g16 t5 t4 t3 t2 t1 t0 zifamp_cal_logic

.tran 5n 26u
.save v(vdd) v(inp) v(inn) v(outp) v(outn) v(done) v(vcmref) i(vdd) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)

.control
run
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let vcm = (v(outp) + v(outn)) / 2
let done_level = v(done) / v(vdd)
meas tran t_done when done_level=0.5 rise=1
meas tran vin_pp pp vin from=23u to=26u
meas tran vout_pp pp vout from=23u to=26u
meas tran idd avg i(vdd) from=23u to=26u
meas tran vcm_avg avg vcm from=23u to=26u
meas tran vref_avg avg v(vcmref) from=23u to=26u
let gain_vv = vout_pp / vin_pp
let idd_ma = abs(idd) * 1e3
let vcm_err_mv = abs(vcm_avg - vref_avg) * 1e3
let t_done_us = t_done * 1e6
print gain_vv idd_ma vcm_err_mv t_done_us
set wr_singlescale
set wr_vecnames
wrdata function_tt.dat vout vin v(done) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
.end
