zifamp start-up from enable with the outputs held at either rail
* the outputs are held through 100 ohm until 2 us after enable, once the bias is up, then released
* each case prints t_cm_us and the settled common-mode error against vcmref

.include ../spice/zifamp.spice
.include bench_supplies.inc

* logic inputs; the trim code follows vmag (0 or 1) and vsign (0 or 1)
Vsh sh 0 0
Vcclk cclk 0 0
Vchop chop 0 0
Vhalf half 0 0
Vg16 g16 0 0
Vmag mag 0 0
Vsign sign 0 0
Bt5 t5 0 v = v(vdd) * v(sign)
Bt4 t4 0 v = v(vdd) * v(mag)
Bt3 t3 0 v = v(vdd) * v(mag)
Bt2 t2 0 v = v(vdd) * v(mag)
Bt1 t1 0 v = v(vdd) * v(mag)
Bt0 t0 0 v = v(vdd) * v(mag)

* enable at 1 us instead of the static enable of bench_supplies.inc
.param t_en = 1u
Xdut vdd 0 enr ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
Venr ens 0 pulse(0 {vdd} {t_en} 1n 1n 1 2)
Renr ens enr 50
CLp outp 0 1p
CLn outn 0 1p

* output hold, at ground or at vdd as vrail says
Vrail rail 0 0
Bhold hold 0 v = v(vdd) * v(rail)
Vrel rel 0 pulse(1 0 3u 1n 1n 1 2)
Shp outp holdp rel 0 hold_switch
Shn outn holdn rel 0 hold_switch
Rhp hold holdp 100
Rhn hold holdn 100
.model hold_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
foreach code 0 31 -31
  foreach rail 0 1
    alter vrail dc = $rail
    alter vmag dc = 0
    alter vsign dc = 0
    if $code ne 0
      alter vmag dc = 1
    end
    if $code lt 0
      alter vsign dc = 1
    end
    tran 10n 15u
    let vcm = (v(outp) + v(outn)) / 2
    let n = length(time) - 1
    let final = vcm[n]

    * last time the common mode leaves 6 mV of its final value
    let settle_a = vcm
    let settle_b = vcm
    let settle_band_a = 6m
    let settle_band_b = 6m
    .include measure_settle.inc
    let t_cm_us = (settle_time - 1u) * 1e6
    let vcm_err_mv = abs(final - v(vcmref)[n]) * 1e3
    print t_cm_us vcm_err_mv
  end
end
.endc
.end
