zifamp loop stability by tian's two-injection method
* differential loop broken at both outputs, common-mode loop at the cmfb net between the two halves of the core

.include ../spice/zifamp_ota.spice
.include ../spice/zifamp_cmfb.spice
.include ../spice/zifamp_bias.spice
.include ../spice/zifamp_trim.spice
.include ../spice/zifamp_fbnet.spice
.include bench_supplies.inc

Xota vdd 0 gp gn outp outn trimp trimn cmfbl ib_ota zifamp_ota
Xcmfb vdd 0 outp outn vcmref cmfb ib_cmfb zifamp_cmfb
Xbias vdd 0 en ibias ib_ota ib_cmfb ib_trim zifamp_bias
Xtrim vdd 0 ib_trim 0 0 0 0 0 0 0 trimp trimn zifamp_trim
Xfb 0 inp inn gp gn outpl outnl 0 zifamp_fbnet
Xcompload vdd 0 0 outpl outnl qx zifamp_comp
CLp outpl 0 1p
CLn outnl 0 1p

* probes
Vdp outpl outp dc 0 ac 0
Vdn outnl outn dc 0 ac 0
Idp 0 outpl dc 0 ac 0
Idn 0 outnl dc 0 ac 0
Vc cmfbl cmfb dc 0 ac 0
Ic 0 cmfbl dc 0 ac 0

.control
op
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
ac dec 20 1k 1g
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
alter @idn[acphase] = 180
ac dec 20 1k 1g

* differential loop, unit differential current injected
let loop_vdrive = ac1.v(outp) - ac1.v(outn)
let loop_vload = ac1.v(outpl) - ac1.v(outnl)
let loop_idrive = ac2.i(vdp) - ac2.i(vdn)
let loop_iload = 1 - loop_idrive
.include measure_loop.inc
let pm_dm_deg = loop_pm_deg
let f_dm_mhz = loop_f0_hz / 1e6
print pm_dm_deg f_dm_mhz

alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @vc[acmag] = 1
ac dec 20 1 1g
alter @vc[acmag] = 0
alter @ic[acmag] = 1
ac dec 20 1 1g

* common-mode loop
let loop_vdrive = ac3.v(cmfb)
let loop_vload = ac3.v(cmfbl)
let loop_idrive = ac4.i(vc)
let loop_iload = 1 - loop_idrive
.include measure_loop.inc
let pm_cm_deg = loop_pm_deg
let f_cm_mhz = loop_f0_hz / 1e6
let t_cm_dc_db = loop_dc_db
print pm_cm_deg f_cm_mhz t_cm_dc_db
.endc
.end
