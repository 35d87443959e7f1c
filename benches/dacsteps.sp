zifamp trim dac steps at the major carries and the half-lsb cell, closed loop

.include ../spice/zifamp.spice
.include bench_supplies.inc
.include bench_code.inc

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q zifamp
CLp outp 0 1p
CLn outn 0 1p

.control
* cases: magnitude, sign, half
compose mags values 0 15 16 7 8 15 16 31 31 0
compose signs values 0 0 0 0 0 1 1 0 1 0
compose halves values 0 0 0 0 0 0 0 0 0 1
let i = 0
while i lt 10
  op
  let vsup = v(vdd)
  let vosv = v(xdut.gp) - v(xdut.gn)
  let m = mags[i]
  let b4 = floor(m / 16)
  let b3 = floor(m / 8) - 2 * floor(m / 16)
  let b2 = floor(m / 4) - 2 * floor(m / 8)
  let b1 = floor(m / 2) - 2 * floor(m / 4)
  let b0 = m - 2 * floor(m / 2)
  let level = b4 * vsup
  alter vt4 dc = $&level
  let level = b3 * vsup
  alter vt3 dc = $&level
  let level = b2 * vsup
  alter vt2 dc = $&level
  let level = b1 * vsup
  alter vt1 dc = $&level
  let level = b0 * vsup
  alter vt0 dc = $&level
  let level = signs[i] * vsup
  alter vt5 dc = $&level
  let level = halves[i] * vsup
  alter vhalf dc = $&level
  let i = i + 1
end
op
let vosv = v(xdut.gp) - v(xdut.gn)

* each op holds the offset of the case set before it
let vos0 = op2.vosv
let vos15 = op3.vosv
let vos16 = op4.vosv
let vos7 = op5.vosv
let vos8 = op6.vosv
let vosm15 = op7.vosv
let vosm16 = op8.vosv
let vos31 = op9.vosv
let vosm31 = op10.vosv
let voshalf = op11.vosv
let lsb = (vos31 - vosm31) / 62
let lsb_uv = abs(lsb) * 1e6
let dnl_lsb = abs((vos16 - vos15) / lsb - 1)
print dnl_lsb
let dnl_lsb = abs((vos8 - vos7) / lsb - 1)
print dnl_lsb
let dnl_lsb = abs((vosm15 - vosm16) / lsb - 1)
print dnl_lsb
let half_lsb = (vos0 - voshalf) / lsb
let half_err_lsb = abs(half_lsb - 0.5)
print lsb_uv half_lsb half_err_lsb
.endc
.end
