zifamp comparator: decision time at 1 mV and input offset from a slow ramp

.include sg13g2_stdcell.spice
.include ../spice/zifamp_comp.spice

Vdd vdd 0 {vdd}

* clock, three 2 MHz cycles then 60 at 10 MHz
* the two pulse trains are stacked in series and never overlap
Vclks clksum 0 PULSE(0 {vdd} 0.5u 1n 1n 249n 500n 3)
Vclkf clksrc clksum PULSE(0 {vdd} 2.15u 1n 1n 49n 100n 60)
Rclk clksrc clkin 50
Xbuf clk clkin vdd 0 sg13g2_buf_2

* input, half the differential on each side of 0.6 V
* -20 mV presets q (low with chop low), +1 mV and -1 mV are timed, then a ramp from -15 mV to +15 mV at 0.5 mV per fast
* cycle. the fast edges fall halfway between whole steps (-14.75 mV first) so that none sees exactly 0 V
Vcm cm 0 0.6
Vhalfp srcp cm PWL(0 -10m 0.75u -10m 0.76u 0.5m 1.25u 0.5m 1.26u -0.5m 1.75u -0.5m 1.8u -7.5m 2.1u -7.5m 8.1u 7.5m)
Vhalfn cm srcn PWL(0 -10m 0.75u -10m 0.76u 0.5m 1.25u 0.5m 1.26u -0.5m 1.75u -0.5m 1.8u -7.5m 2.1u -7.5m 8.1u 7.5m)
Rsrcp srcp inp 1k
Rsrcn srcn inn 1k
Cloadp inp 0 1p
Cloadn inn 0 1p

* chop, low for the first run and high for the second
.param chop_level = 0
Vchop chop 0 {chop_level*vdd}

Xcomp vdd 0 clk chop inp inn q zifamp_comp

* logic input
* estimated wire load
Cwire q 0 5f
Aq [q] [qd] qbridge
.model qbridge adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})

.control
save v(vdd) v(clk) v(q) v(inp) v(inn)
foreach chop_run 0 1
  alterparam chop_level = $chop_run
  reset
  tran 0.1n 8.2u 0 2n

  let vddv = v(vdd)[0]
  let vh = vddv/2
  let chop_high = $chop_run

  * decisions at +1 mV and -1 mV, each within the 250 ns evaluate phase and read 10 ns before it ends.
  * with chop high q falls for +1 mV and rises for -1 mV
  meas tran tclkp when v(clk)=$&vh rise=2
  meas tran tclkn when v(clk)=$&vh rise=3
  let decide_q = v(q)
  let decide_high = vddv
  let decide_window = 250n
  let decide_read = 240n
  let decide_edge = tclkp
  let decide_rise = 1 - chop_high
.include measure_decide.inc
  let t_dec_pos_ns = decide_time*1e9
  let dec_ok_pos = decide_ok
  let decide_edge = tclkn
  let decide_rise = chop_high
.include measure_decide.inc
  let t_dec_neg_ns = decide_time*1e9
  let dec_ok = dec_ok_pos*decide_ok

  * offset from the ramp, one decision each 100 ns from the fourth clock edge on. an offset beyond the ramp
  * reads as -14.75 mV or +15 mV. with chop high the ramp takes q low, so its complement is watched
  meas tran tramp when v(clk)=$&vh rise=4
  let flip_q = v(q)
  if chop_high
    let flip_q = vddv - v(q)
  end
  let flip_input = v(inp) - v(inn)
  let flip_high = vddv
  let flip_edge = tramp
  let flip_period = 100n
  let flip_edges = 60
.include measure_flip.inc

  * q after the ramp's decisions at -5.25 mV and +5.25 mV (edges 19 and 40), as +1 high, -1 low, 0 between
  let edge_neg = tramp + 19*flip_period
  let edge_pos = tramp + 40*flip_period
  let read_neg = edge_neg + 90n
  let read_pos = edge_pos + 90n
  meas tran in_neg find flip_input at=$&edge_neg
  meas tran in_pos find flip_input at=$&edge_pos
  meas tran q_neg find v(q) at=$&read_neg
  meas tran q_pos find v(q) at=$&read_pos
  let level_neg = (q_neg gt 0.9*vddv) - (q_neg lt 0.1*vddv)
  let level_pos = (q_pos gt 0.9*vddv) - (q_pos lt 0.1*vddv)
  let inputs_ok = (in_neg lt -4m) * (in_neg gt -6m) * (in_pos gt 4m) * (in_pos lt 6m)

  if chop_high
    * seen from inp - inn the pair's offset changes sign with chop high, and the switches add their own
    * mismatch to both figures, so vos_common_mv is what chopping leaves
    let vos_chop_mv = flip_level*1e3
    let vos_chop_abs_mv = abs(vos_chop_mv)
    let vos_common_mv = (vos_chop_mv + $vos_low)/2

    * for the same input q with chop high is the opposite of q with chop low, for both signs
    let chop_inverts = (level_neg*$level_neg_low eq -1) * (level_pos*$level_pos_low eq -1)
    let chop_inverts = chop_inverts * (level_neg*level_pos eq -1) * inputs_ok * $inputs_ok_low

    print t_dec_pos_ns
    print t_dec_neg_ns
    print dec_ok
    print vos_chop_mv
    print vos_chop_abs_mv
    print vos_common_mv
    print chop_inverts
  else
    let vos_mv = flip_level*1e3
    let vos_abs_mv = abs(vos_mv)
    set vos_low = "$&vos_mv"
    set level_neg_low = "$&level_neg"
    set level_pos_low = "$&level_pos"
    set inputs_ok_low = "$&inputs_ok"

    print t_dec_pos_ns
    print t_dec_neg_ns
    print dec_ok
    print vos_mv
    print vos_abs_mv
  end
end
.endc

.end
