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
let tv = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(outpl) - ac1.v(outnl))
let idrv = ac2.i(vdp) - ac2.i(vdn)
let ti = -idrv / (1 - idrv)
let tdm = (tv * ti - 1) / (tv + ti + 2)
let tdm_db = db(tdm)
let tdm_ph = 180 / pi * cph(tdm)
meas ac f_dm_hz when tdm_db=0 fall=1
meas ac ph_dm find tdm_ph when tdm_db=0 fall=1
let pm_dm_deg = 180 + ph_dm
let f_dm_mhz = f_dm_hz / 1e6
print pm_dm_deg f_dm_mhz
alter @idp[acmag] = 0
alter @idn[acmag] = 0
alter @vc[acmag] = 1
ac dec 20 1 1g
alter @vc[acmag] = 0
alter @ic[acmag] = 1
ac dec 20 1 1g
let tvc = -ac3.v(cmfb) / ac3.v(cmfbl)
let tic = -ac4.i(vc) / (1 - ac4.i(vc))
let tcm = (tvc * tic - 1) / (tvc + tic + 2)
let tcm_db = db(tcm)
let tcm_ph = 180 / pi * cph(tcm)
meas ac f_cm_hz when tcm_db=0 fall=1
meas ac ph_cm find tcm_ph when tcm_db=0 fall=1
meas ac t_cm_dc_db find tcm_db at=1
let pm_cm_deg = 180 + ph_cm
let f_cm_mhz = f_cm_hz / 1e6
print pm_cm_deg f_cm_mhz
.endc
.end
