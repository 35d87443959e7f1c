zifamp trim dac steps at the major carries and the half-lsb cell, closed loop

.include ../spice/zifamp.spice
.include bench_supplies.inc
.include bench_code.inc

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
CLp outp 0 1p
CLn outn 0 1p

.control
* cases: signed code and half
* a negative value goes in parentheses, because compose reads "0 -15" as one difference
compose codes values 0 15 16 7 8 (-15) (-16) 31 (-31) 0
compose halves values 0 0 0 0 0 0 0 0 0 1
let i = 0
while i lt 10
  op
  let vsup = v(vdd)
  let vosv = v(xdut.gp) - v(xdut.gn)
  let bits_code = codes[i]
.include measure_bits.inc
  let level = bits_levels[1] * vsup
  alter vt4 dc = $&level
  let level = bits_levels[2] * vsup
  alter vt3 dc = $&level
  let level = bits_levels[3] * vsup
  alter vt2 dc = $&level
  let level = bits_levels[4] * vsup
  alter vt1 dc = $&level
  let level = bits_levels[5] * vsup
  alter vt0 dc = $&level
  let level = bits_levels[0] * vsup
  alter vt5 dc = $&level
  let level = halves[i] * vsup
  alter vhalf dc = $&level
  let i = i + 1
end
op
let vosv = v(xdut.gp) - v(xdut.gn)

* each op holds the offset of the case set before it
let step_vos_plus = op9.vosv
let step_vos_minus = op10.vosv

* carries 15 to 16, 7 to 8 and -16 to -15
let step_size = 1
let step_vos_low = op3.vosv
let step_vos_high = op4.vosv
.include measure_step.inc
let dnl_lsb = step_err_lsb
print dnl_lsb
let step_vos_low = op5.vosv
let step_vos_high = op6.vosv
.include measure_step.inc
let dnl_lsb = step_err_lsb
print dnl_lsb
let step_vos_low = op8.vosv
let step_vos_high = op7.vosv
.include measure_step.inc
let dnl_lsb = step_err_lsb
print dnl_lsb

* half-lsb cell against the sign, so code 0 with half high sits at -0.5
let step_size = 0.5
let step_vos_low = op11.vosv
let step_vos_high = op2.vosv
.include measure_step.inc
let lsb_uv = abs(step_unit) * 1e6
let half_lsb = step_lsb
let half_err_lsb = step_err_lsb
print lsb_uv half_lsb half_err_lsb
.endc
.end
