zifamp power-up calibration with the logic in d_cosim
* highgain rises at 26 us, after the gain-4 figures, for the whole-stage offset at gain 16

.include ../spice/zifamp.spice
.include zifamp_cal_logic.inc
.include bench_top.inc

* en starts low, where the outputs, the network and stage 1 float together. 10 gohm on every node gives
* them a dc level: without it the operating point of a mismatch sample at tt put volts across the network's
* units and the transient stopped
.options rshunt=1e10

* quiet mixer
Vip mixp 0 {vicm}
Vin mixn 0 {vicm}
Rsp mixp inp 100
Rsn mixn inn 100

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
Vhighgain highgain 0 pwl(0 0 26u 0 26.001u {vdd})
Vtrack track 0 0
Vrate1 rate1 0 0
Vrate0 rate0 0 0
Xlogic vddl 0 clk en q highgain track rate1 rate0 sh cclk chop half done g16 t5 t4 t3 t2 t1 t0 zifamp_cal_logic

.tran 10n 30u
.save v(vdd) v(outp) v(outn) v(xdut.gp) v(xdut.gn) v(done) v(g16) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0) v(en) v(vcmref) v(sh) v(cclk) v(q)

.control
run
let en_level = v(en) / v(vdd)
let done_level = v(done) / v(vdd)
meas tran t_en when en_level=0.5 rise=1
meas tran t_done when done_level=0.5 rise=1
let vin_ota = v(xdut.gp) - v(xdut.gn)
let vout = v(outp) - v(outn)
meas tran vos_pre avg vin_ota from=9u to=10u
meas tran vos_ota avg vin_ota from=25u to=26u
meas tran vout_diff avg vout from=25u to=26u
meas tran vcm_end avg v(outp) from=25u to=26u
meas tran vcmn_end avg v(outn) from=25u to=26u
meas tran vref_end avg v(vcmref) from=25u to=26u
let vos_pre_uv = abs(vos_pre) * 1e6
let vos_ota_uv = abs(vos_ota) * 1e6
let vos_stage_uv = abs(vout_diff) / 4 * 1e6
let vcm_err_mv = abs((vcm_end + vcmn_end) / 2 - vref_end) * 1e3

* signed trim code, positive when the magnitude goes to trimp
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

* whole-stage offset at gain 16, g16 up from the clock edge at 26.25 us
let g16_level = v(g16) / v(vdd)
meas tran t_g16 when g16_level=0.5 rise=1
meas tran vout_g16 avg vout from=29u to=30u
meas tran vos_ota_g16 avg vin_ota from=29u to=30u
let vos_stage_g16_uv = abs(vout_g16) / 16 * 1e6
let vos_ota_g16_uv = abs(vos_ota_g16) * 1e6
let t_g16_us = t_g16 * 1e6
let vos_pins_uv = vos_stage_uv
print vos_pins_uv
let vos_pins_uv = vos_stage_g16_uv
print vos_pins_uv
print vos_stage_g16_uv vos_ota_g16_uv t_g16_us

* last time either output leaves 1 % of its final value at gain 4, up to 26 us
set run_plot = $curplot
let gain4_last = floor(mean(time le 26u) * length(time) + 0.5) - 1
let gain4_time = time[0,gain4_last]
let gain4_outp = v(outp)[0,gain4_last]
let gain4_outn = v(outn)[0,gain4_last]
setplot new
let time = {$run_plot}.gain4_time
settype time time
setscale time
let settle_a = {$run_plot}.gain4_outp
let settle_b = {$run_plot}.gain4_outn
let settle_last = length(time) - 1
let settle_band_a = 0.01 * settle_a[settle_last]
let settle_band_b = 0.01 * settle_b[settle_last]
.include measure_settle.inc
let t_done = {$run_plot}.t_done
let t_ready = t_done
if settle_time gt t_done
  let t_ready = settle_time
end
let t_ready_us = (t_ready - {$run_plot}.t_en) * 1e6
let vos_pre_uv = {$run_plot}.vos_pre_uv
let vos_ota_uv = {$run_plot}.vos_ota_uv
let vos_stage_uv = {$run_plot}.vos_stage_uv
let trim_code = {$run_plot}.trim_code
let vcm_err_mv = {$run_plot}.vcm_err_mv
print vos_pre_uv vos_ota_uv vos_stage_uv trim_code t_ready_us vcm_err_mv
setplot $run_plot

* waveforms for the datasheet on a 25 ns grid, to keep the file small
set run_plot = $curplot
setplot new
let time = vector(1041) * 25n
settype time time
setscale time
let vdd = interpolate({$run_plot}.v(vdd))
let outp = interpolate({$run_plot}.v(outp))
let outn = interpolate({$run_plot}.v(outn))
let done = interpolate({$run_plot}.v(done))
let t5 = interpolate({$run_plot}.v(t5))
let t4 = interpolate({$run_plot}.v(t4))
let t3 = interpolate({$run_plot}.v(t3))
let t2 = interpolate({$run_plot}.v(t2))
let t1 = interpolate({$run_plot}.v(t1))
let t0 = interpolate({$run_plot}.v(t0))
set wr_singlescale
set wr_vecnames
wrdata calibrate_tran.dat vdd outp outn done t5 t4 t3 t2 t1 t0
setplot $run_plot
.endc
.end
