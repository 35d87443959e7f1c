zifamp loop stability by tian's two-injection method
* both loops are broken at the core's outputs. the cmfb sense pins, the feedback network, the comparator and
* the 1 pF loads sit on the load side of the probes, so the common-mode loop holds the network's path too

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

Xcore vdd 0 gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb outpl outnl g16 zifamp_core
Xbias vdd 0 en ibias ib_ota ib_cmfb ib_trim zifamp_bias
Xtrim vdd 0 ib_trim 0 0 0 0 0 0 0 trimp trimn zifamp_trim
Xfb vdd 0 inp inn gp gn outpl outnl 0 g16 zifamp_fbnet
Vg16 g16 0 0
Xcompload vdd 0 0 0 outpl outnl qx zifamp_comp
Xwires 0 outpl outnl trimp trimn qx zifamp_wires
CLp outpl 0 1p
CLn outnl 0 1p

* probes, driver on the core side
Vdp outpl outp dc 0 ac 0
Vdn outnl outn dc 0 ac 0
Idp 0 outpl dc 0 ac 0
Idn 0 outnl dc 0 ac 0

.control
op
let vdd_level = v(vdd)
set vdd_value = "$&vdd_level"

* gain 4, then gain 16
foreach gain_pass 0 1
  if $gain_pass eq 1
    alter vg16 dc = $vdd_value
    op
  end

  * differential injection
  alter @vdp[acmag] = 0.5
  alter @vdn[acmag] = 0.5
  alter @vdn[acphase] = 180
  ac dec 50 1k 1g
  set drive_plot = $curplot
  alter @vdp[acmag] = 0
  alter @vdn[acmag] = 0
  alter @idp[acmag] = 0.5
  alter @idn[acmag] = 0.5
  alter @idn[acphase] = 180
  ac dec 50 1k 1g
  set load_plot = $curplot

  * differential loop, one unit of differential current
  let loop_vdrive = {$drive_plot}.v(outp) - {$drive_plot}.v(outn)
  let loop_vload = {$drive_plot}.v(outpl) - {$drive_plot}.v(outnl)
  let loop_idrive = {$load_plot}.i(vdp) - {$load_plot}.i(vdn)
  let loop_iload = 1 - loop_idrive
  .include measure_loop.inc
  if $gain_pass eq 0
    let pm_dm_deg = loop_pm_deg
    let f_dm_mhz = loop_f0_hz / 1e6
    print pm_dm_deg f_dm_mhz
  else
    let pm_dm_g16_deg = loop_pm_deg
    let f_dm_g16_mhz = loop_f0_hz / 1e6
    print pm_dm_g16_deg f_dm_g16_mhz
  end

  * in-phase injection at the same probes
  alter @idp[acmag] = 0
  alter @idn[acmag] = 0
  alter @idn[acphase] = 0
  alter @vdp[acmag] = 0.5
  alter @vdn[acmag] = 0.5
  alter @vdn[acphase] = 0
  ac dec 50 1 1g
  set drive_plot = $curplot
  alter @vdp[acmag] = 0
  alter @vdn[acmag] = 0
  alter @idp[acmag] = 0.5
  alter @idn[acmag] = 0.5
  ac dec 50 1 1g
  set load_plot = $curplot

  * common-mode loop, half a unit into each side
  let loop_vdrive = {$drive_plot}.v(outp) + {$drive_plot}.v(outn)
  let loop_vload = {$drive_plot}.v(outpl) + {$drive_plot}.v(outnl)
  let loop_idrive = {$load_plot}.i(vdp) + {$load_plot}.i(vdn)
  let loop_iload = 1 - loop_idrive
  .include measure_loop.inc
  if $gain_pass eq 0
    let pm_cm_deg = loop_pm_deg
    let f_cm_mhz = loop_f0_hz / 1e6
    let t_cm_dc_db = loop_dc_db
    print pm_cm_deg f_cm_mhz t_cm_dc_db
  else
    let pm_cm_g16_deg = loop_pm_deg
    let f_cm_g16_mhz = loop_f0_hz / 1e6
    let t_cm_dc_g16_db = loop_dc_db
    print pm_cm_g16_deg f_cm_g16_mhz t_cm_dc_g16_db
  end

  alter @idp[acmag] = 0
  alter @idn[acmag] = 0
end
.endc
.end
