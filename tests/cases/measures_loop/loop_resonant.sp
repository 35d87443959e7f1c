loop gain with a resonance that brings it back above unity

* A0 = 500 with a pole at 1 kHz, then a second-order low pass at 2 MHz with a damping of 0.08
* (1 uH, 6.3326 nF, 2.0106 ohm), which peaks the loop gain back above unity between 1.7 and 2.2 MHz;
* 1 ohm out into 10 kohm gives the probes a load
G1 0 n1 sl 0 5m
R1 n1 0 100k
C1 n1 0 1.5915494n
Er er 0 n1 0 -1
Rr er rm 2.0106
Lr rm rout 1u
Cr rout 0 6.3326n
Eo eo 0 rout 0 1
Ro eo s 1
RL sl 0 10k
Vs sl s dc 0 ac 0
Is 0 sl dc 0 ac 0

* A0 = 1000 with a pole at 1 kHz and a notch at 100 kHz (zero damping 0.02, pole damping 0.5), which dips
* the gain below unity and back, so the worst crossing comes first
G2 0 m1 nl 0 10m
R2 m1 0 100k
C2 m1 0 1.5915494n
En en 0 m1 0 -1
Rn0 en nt 60.319
Rn nt na 2.5133
Ln na nb 100u
Cn nb 0 25.330296n
Eno eno 0 nt 0 1
Rno eno n 1
RLn nl 0 10k
Vn nl n dc 0 ac 0
In 0 nl dc 0 ac 0

.control
set num_threads=1
op
alter @vs[acmag] = 1
alter @vn[acmag] = 1
ac dec 100 1 1g
alter @vs[acmag] = 0
alter @vn[acmag] = 0
alter @is[acmag] = 1
alter @in[acmag] = 1
ac dec 100 1 1g

let loop_vdrive = ac1.v(s)
let loop_vload = ac1.v(sl)
let loop_idrive = ac2.i(vs)
let loop_iload = 1 - loop_idrive
.include measure_loop.inc
let resonant_pm_deg = loop_pm_deg
let resonant_f0_hz = loop_f0_hz
let resonant_worst_hz = loop_worst_hz
print resonant_pm_deg resonant_f0_hz resonant_worst_hz

let loop_vdrive = ac1.v(n)
let loop_vload = ac1.v(nl)
let loop_idrive = ac2.i(vn)
let loop_iload = 1 - loop_idrive
.include measure_loop.inc
let notch_pm_deg = loop_pm_deg
let notch_f0_hz = loop_f0_hz
let notch_worst_hz = loop_worst_hz
print notch_pm_deg notch_f0_hz notch_worst_hz
.endc
.end
