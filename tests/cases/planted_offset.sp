zifamp calibration with a planted offset in series with one ota input

.include ../../spice/zifamp_core.spice
.include ../../spice/zifamp_bias.spice
.include ../../spice/zifamp_trim.spice
.include ../../spice/zifamp_fbnet.spice
.include ../../spice/zifamp_comp.spice
.include ../../benches/zifamp_cal_logic.inc
.include ../../benches/bench_top.inc

.param vplant = 0

* quiet mixer
Vip mixp 0 {vicm}
Vin mixn 0 {vicm}
Rsp mixp inp 100
Rsn mixn inn 100

* the blocks of zifamp, with vplant between the network's gp and the ota's
Xcore vdd 0 gpo gn outp outn trimp trimn vcmref ib_ota ib_cmfb outp outn 0 zifamp_core
Xbias vdd 0 en ibias ib_ota ib_cmfb ib_trim zifamp_bias
Xtrim vdd 0 ib_trim half t5 t4 t3 t2 t1 t0 trimp trimn zifamp_trim
Xcomp vdd 0 cclk chop outp outn q zifamp_comp
Xfb vdd 0 inp inn gp gn outp outn sh 0 zifamp_fbnet
Vplant gpo gp {vplant}
Vhighgain highgain 0 0
Vtrack track 0 0
Vrate1 rate1 0 0
Vrate0 rate0 0 0
Xlogic vddl 0 clk en q highgain track rate1 rate0 sh cclk chop half done g16 t5 t4 t3 t2 t1 t0 zifamp_cal_logic

.tran 10n 24u
.save v(vdd) v(gp) v(gn) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(done)

.control
run
let vin_net = v(gp) - v(gn)
meas tran vos_pre avg vin_net from=9u to=10u
meas tran vos_end avg vin_net from=23u to=24u
let vos_pre_uv = abs(vos_pre) * 1e6
let vos_total_uv = abs(vos_end) * 1e6
let n = length(time) - 1
let code_bits = vector(6)
let code_bits[0] = v(t5)[n]
let code_bits[1] = v(t4)[n]
let code_bits[2] = v(t3)[n]
let code_bits[3] = v(t2)[n]
let code_bits[4] = v(t1)[n]
let code_bits[5] = v(t0)[n]
let code_threshold = v(vdd)[n] / 2
.include ../../benches/measure_code.inc
let done_end = v(done)[n] / v(vdd)[n]
print vos_pre_uv vos_total_uv trim_code done_end
.endc
.end
