zifamp calibration logic smoke test

* The Icarus model runs only once per ngspice process, so each target
* offset (in LSB) needs a run of its own.
.param vdd = 1.2
.param target = 13
.param expect = {sgn(target) * floor(abs(target) + 0.5)}
.csparam expect = {expect}
.csparam vth = {vdd / 2}

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include zifamp_cal_logic.inc

* supply and stimulus
Vdd vdd 0 {vdd}
Vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
Rclk clk_src clk 50
Ven en_src 0 pwl(0 0 1u 0 1.001u {vdd})
Ren en_src en 1k

Xlogic vdd 0 clk en q sh cclk half done t5 t4 t3 t2 t1 t0 zifamp_cal_logic

* comparator model
* The residual is the target offset in LSB less the trim, with the half cell
* opposing the trim. The decision is read only while sh is high.
Bres res 0 V = {target} - (2 * u(v(t5) - {vdd / 2}) - 1)
+ * (16 * u(v(t4) - {vdd / 2}) + 8 * u(v(t3) - {vdd / 2}) + 4 * u(v(t2) - {vdd / 2})
+ + 2 * u(v(t1) - {vdd / 2}) + u(v(t0) - {vdd / 2}) - 0.5 * u(v(half) - {vdd / 2}))
Bcmp cmp 0 V = {vdd} * u(v(res)) * u(v(sh) - {vdd / 2})
Abench [cmp cclk] [dcmp dcclk] adc_bench
.model adc_bench adc_bridge in_low={vdd / 2} in_high={vdd / 2}
Alatch dcmp dcclk NULL NULL dq dqb latch
.model latch d_dff clk_delay=100p set_delay=100p reset_delay=100p
Aq [dq] [q] dac_bench
.model dac_bench dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
save v(done) v(half) v(sh) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
tran 1n 25u
meas tran t_done when v(done) = vth rise = 1
meas tran s5 find v(t5) at = 24.9u
meas tran m4 find v(t4) at = 24.9u
meas tran m3 find v(t3) at = 24.9u
meas tran m2 find v(t2) at = 24.9u
meas tran m1 find v(t1) at = 24.9u
meas tran m0 find v(t0) at = 24.9u
meas tran h_end find v(half) at = 24.9u
let magnitude = 16 * (m4 gt vth) + 8 * (m3 gt vth) + 4 * (m2 gt vth) + 2 * (m1 gt vth) + (m0 gt vth)
let code = (2 * (s5 gt vth) - 1) * magnitude
let t_done_us = t_done * 1e6
let t_ready_us = (t_done - 1u) * 1e6
let match = (code eq expect) and (h_end lt vth)
echo "code = $&code"
echo "t_done_us = $&t_done_us"
echo "t_ready_us = $&t_ready_us"
echo "match = $&match"
.endc

.end
