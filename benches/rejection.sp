zifamp supply and common-mode rejection in closed loop, code 0
* the nominal circuit turns common mode and supply ripple into a differential output only through the small
* asymmetry of the extracted core, so the bench is run on mismatch samples

.include ../spice/zifamp.spice
.include bench_code.inc
.options klu=0

* supplies and references, only vdd carries ripple
Vdd vdd 0 dc {vdd} ac 0
Ven en 0 {vdd}
Iib vdd ibias 10u
Rib vdd ibias 10meg
Cib ibias 0 0.2p
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcmref 500

* mixer, differential drive from vd and common-mode drive from vc, 100 ohm a side
Vd vd 0 dc 0 ac 0
Vc vc 0 dc 0 ac 0
Edp mixdp 0 vd 0 0.5
Ecp mixp mixdp vc 0 1
Edn mixdn 0 vd 0 -0.5
Ecn mixn mixdn vc 0 1
Vicmp mixpc mixp {vicm}
Vicmn mixnc mixn {vicm}
Rsp mixpc inp 100
Rsn mixnc inn 100

Xdut vdd 0 en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop zifamp
CLp outp 0 1p
CLn outn 0 1p

.control
op

* differential, common-mode and supply drive in turn
alter @vd[acmag] = 1
ac dec 20 100 1g
alter @vd[acmag] = 0
alter @vc[acmag] = 1
ac dec 20 100 1g
alter @vc[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 100 1g

let gain_dm = mag(ac1.v(outp) - ac1.v(outn))
let gain_cm = mag(ac2.v(outp) - ac2.v(outn))
let gain_dd = mag(ac3.v(outp) - ac3.v(outn))

* db of an exact zero is an error in ngspice
if vecmin(gain_cm) gt 0 and vecmin(gain_dd) gt 0
  let cmrr_db = db(gain_dm / gain_cm)
  let psrr_db = db(gain_dm / gain_dd)
  meas ac cmrr_1khz_db find cmrr_db at=1k
  meas ac psrr_1khz_db find psrr_db at=1k
  meas ac cmrr_1mhz_db find cmrr_db at=1meg
  meas ac psrr_1mhz_db find psrr_db at=1meg
  set wr_singlescale
  set wr_vecnames
  wrdata rejection_ac.dat cmrr_db psrr_db
else
  echo no figures because nothing reaches the differential output, so run mismatch samples
end
.endc
.end
