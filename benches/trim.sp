zifamp trim reach in closed loop, codes 0, +31 and -31

.include ../spice/zifamp.spice
.include bench_supplies.inc
.include bench_code.inc

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
CLp outp 0 1p
CLn outn 0 1p

.control
op
let vsup = v(vdd)
let vos0 = v(xdut.gp) - v(xdut.gn)
let cm0 = (v(outp) + v(outn)) / 2 - v(vcmref)

* +31: magnitude into trimp
alter vt4 dc = $&vsup
alter vt3 dc = $&vsup
alter vt2 dc = $&vsup
alter vt1 dc = $&vsup
alter vt0 dc = $&vsup
op
let vosp = v(xdut.gp) - v(xdut.gn)
let cmp = (v(outp) + v(outn)) / 2 - v(vcmref)

* -31: magnitude into trimn
let vsup = v(vdd)
alter vt5 dc = $&vsup
op
let vosn = v(xdut.gp) - v(xdut.gn)
let cmn = (v(outp) + v(outn)) / 2 - v(vcmref)

* each op leaves its vectors in its own plot
let vos0 = op1.vos0
let cm0 = op1.cm0
let vosp = op2.vosp
let cmp = op2.cmp
let vos_pre_uv = abs(vos0) * 1e6

* lsb from the ends, reach on the side that opposes the pre-trim offset
let cover_vos0 = vos0
let cover_vos_plus = vosp
let cover_vos_minus = vosn
.include measure_cover.inc
let lsb_uv = abs(cover_lsb) * 1e6
let vcm_err_mv = abs(cm0) * 1e3
let vos_signed_uv = vos0 * 1e6
print vos_pre_uv
print lsb_uv cover
print vcm_err_mv vos_signed_uv
let vcm_err_mv = abs(cmp) * 1e3
print vcm_err_mv
let vcm_err_mv = abs(cmn) * 1e3
print vcm_err_mv
.endc
.end
