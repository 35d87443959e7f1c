loop gain and phase margin of ideal two-pole loops broken as in the stability bench

* differential loop, A0 = 100 (gm 20 mS into 10 kohm, halved by Ro and RL), poles at 100 kHz (R1 C1)
* and 10 MHz (CL against Ro || RL = 500 ohm)
G1 0 n1 outpl outnl 20m
R1 n1 0 10k
C1 n1 0 159.15494p
Ep ep 0 n1 0 -0.5
En en 0 n1 0 0.5
Rop ep outp 1k
Ron en outn 1k
RLp outpl 0 1k
RLn outnl 0 1k
CLp outpl 0 31.830989p
CLn outnl 0 31.830989p
Vdp outpl outp dc 0 ac 0
Vdn outnl outn dc 0 ac 0
Idp 0 outpl dc 0 ac 0
Idn 0 outnl dc 0 ac 0

* single-ended loop onto a capacitive load, A0 = 1000, poles at 1 kHz and 2 MHz (10 kohm against 7.96 pF)
G2 0 m1 cml 0 10m
R2 m1 0 100k
C2 m1 0 1.5915494n
Ec ec 0 m1 0 -1
Rc ec cm 10k
CLc cml 0 7.9577472p
Vc cml cm dc 0 ac 0
Ic 0 cml dc 0 ac 0

* the same loop with its feedback sign flipped
G3 0 r1 pfl 0 10m
R3 r1 0 100k
C3 r1 0 1.5915494n
Ef ef 0 r1 0 1
Rf ef pf 10k
CLf pfl 0 7.9577472p
Vf pfl pf dc 0 ac 0
If 0 pfl dc 0 ac 0

* the same loop with its probes turned against the signal, the driver on the probes' load side
G4 0 q1 rvd 0 10m
R4 q1 0 100k
C4 q1 0 1.5915494n
Er er 0 q1 0 -1
Rr er rvl 10k
CLr rvd 0 7.9577472p
Vr rvl rvd dc 0 ac 0
Ir 0 rvl dc 0 ac 0

.control
set num_threads=1
op
alter @vdp[acmag] = 0.5
alter @vdn[acmag] = 0.5
alter @vdn[acphase] = 180
alter @vc[acmag] = 1
alter @vf[acmag] = 1
alter @vr[acmag] = 1
ac dec 20 1 1g
alter @vdp[acmag] = 0
alter @vdn[acmag] = 0
alter @vc[acmag] = 0
alter @vf[acmag] = 0
alter @vr[acmag] = 0
alter @idp[acmag] = 0.5
alter @idn[acmag] = 0.5
alter @idn[acphase] = 180
alter @ic[acmag] = 1
alter @if[acmag] = 1
alter @ir[acmag] = 1
ac dec 20 1 1g

let loop_vdrive = ac1.v(outp) - ac1.v(outn)
let loop_vload = ac1.v(outpl) - ac1.v(outnl)
let loop_idrive = ac2.i(vdp) - ac2.i(vdn)
let loop_iload = 1 - loop_idrive
.include measure_loop.inc
let dm_pm_deg = loop_pm_deg
let dm_f0_hz = loop_f0_hz
let dm_dc_db = loop_dc_db

let loop_vdrive = ac1.v(cm)
let loop_vload = ac1.v(cml)
let loop_idrive = ac2.i(vc)
let loop_iload = 1 - loop_idrive
.include measure_loop.inc
let cm_pm_deg = loop_pm_deg
let cm_f0_hz = loop_f0_hz
let cm_dc_db = loop_dc_db

let loop_vdrive = ac1.v(pf)
let loop_vload = ac1.v(pfl)
let loop_idrive = ac2.i(vf)
let loop_iload = 1 - loop_idrive
.include measure_loop.inc
let positive_pm_deg = loop_pm_deg
let positive_t_start = real(loop_t[0])

let loop_vdrive = ac1.v(rvd)
let loop_vload = ac1.v(rvl)
let loop_idrive = ac2.i(vr)
let loop_iload = 1 - loop_idrive
.include measure_loop.inc
let reversed_pm_deg = loop_pm_deg
let reversed_t_start = real(loop_t[0])

print dm_pm_deg dm_f0_hz dm_dc_db
print cm_pm_deg cm_f0_hz cm_dc_db
print positive_t_start
print positive_pm_deg
print reversed_t_start
print reversed_pm_deg
.endc
.end
