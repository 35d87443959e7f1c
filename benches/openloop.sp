zifamp open-loop gain and unity-gain frequency
* the loop is broken at the ota inputs: a large inductor closes it at dc, a large capacitor drives them at ac

.include ../spice/zifamp_core.spice
.include ../spice/zifamp_bias.spice
.include ../spice/zifamp_trim.spice
.include ../spice/zifamp_fbnet.spice
.include ../spice/zifamp_comp.spice
.include ../spice/zifamp.spice
.include bench_supplies.inc
* the split miller plates float at dc while g16 is high, and the operating point at ss_cold then fails
* without a path to ground on every node
.options rshunt=1e10

* ota inputs broken from the network
Lbp gpn gpo 1e9
Lbn gnn gno 1e9
Cbp gpo acp 1
Cbn gno acn 1
Eacp acp 0 vd 0 0.5
Eacn acn 0 vd 0 -0.5
Vd vd 0 dc 0 ac 1

Xcore vdd 0 gpo gno outp outn trimp trimn vcmref ib_ota ib_cmfb outp outn g16 zifamp_core
Xbias vdd 0 en ibias ib_ota ib_cmfb ib_trim zifamp_bias
Xtrim vdd 0 ib_trim 0 0 0 0 0 0 0 trimp trimn zifamp_trim
Xfb vdd 0 inp inn gpn gnn outp outn 0 g16 zifamp_fbnet
Vg16 g16 0 0
Xcompload vdd 0 0 0 outp outn qx zifamp_comp
Xwires 0 outp outn trimp trimn qx zifamp_wires
CLp outp 0 1p
CLn outn 0 1p

.control
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"
let vsd_p = v(xcore.xota.tail) - v(xcore.xota.x1)
let vsd_n = v(xcore.xota.tail) - v(xcore.xota.x2)
let vsd_pair_min_v = min(vsd_p, vsd_n)
let v_tail_v = v(xcore.xota.tail)
let vsd_tail_v = v(vdd) - v(xcore.xota.tail)
print vsd_pair_min_v v_tail_v vsd_tail_v
ac dec 20 1 1e9
let adb = db(v(outn) - v(outp))
meas ac a0_db find adb at=1
meas ac ugf_hz when adb=0 fall=1
let ugf_mhz = ugf_hz / 1e6
print ugf_mhz

* curves for the datasheet
let phase_deg = 180 / pi * cph(v(outn) - v(outp))
set wr_singlescale
set wr_vecnames
wrdata openloop_ac.dat adb phase_deg

* gain 16, where the ota's input common mode falls
alter vg16 dc = $vdd_value
op
let vsd_p = v(xcore.xota.tail) - v(xcore.xota.x1)
let vsd_n = v(xcore.xota.tail) - v(xcore.xota.x2)
let vsd_pair_min_g16_v = min(vsd_p, vsd_n)
let v_tail_g16_v = v(xcore.xota.tail)
let vsd_tail_g16_v = v(vdd) - v(xcore.xota.tail)
let v_gp_g16_v = v(gpo)
print vsd_pair_min_g16_v v_tail_g16_v vsd_tail_g16_v v_gp_g16_v
ac dec 20 1 1e9
let adb = db(v(outn) - v(outp))
meas ac a0_g16_db find adb at=1
meas ac ugf_g16_hz when adb=0 fall=1
let ugf_g16_mhz = ugf_g16_hz / 1e6
print ugf_g16_mhz
let phase_deg = 180 / pi * cph(v(outn) - v(outp))
wrdata openloop_ac_g16.dat adb phase_deg
.endc
.end
