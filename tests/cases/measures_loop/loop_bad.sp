loop gain with missing or garbled inputs

* single-ended loop onto a capacitive load, A0 = 1000, poles at 1 kHz and 2 MHz
G2 0 m1 cml 0 10m
R2 m1 0 100k
C2 m1 0 1.5915494n
Ec ec 0 m1 0 -1
Rc ec cm 10k
CLc cml 0 7.9577472p
Vc cml cm dc 0 ac 0
Ic 0 cml dc 0 ac 0

.control
set num_threads=1
op
alter @vc[acmag] = 1
ac dec 20 1 1g
alter @vc[acmag] = 0
alter @ic[acmag] = 1
ac dec 20 1 1g

* loop_iload is never set
let loop_vdrive = ac1.v(cm)
let loop_vload = ac1.v(cml)
let loop_idrive = ac2.i(vc)
.include measure_loop.inc
let missing_iload = loop_pm_deg

let loop_iload = 1 - loop_idrive
let loop_vload = ac1.v(cml)[0,100]
.include measure_loop.inc
let short_vload = loop_pm_deg

let loop_vload = 0 * ac1.v(cml)
.include measure_loop.inc
let zero_vload = loop_pm_deg

let loop_vload = ac1.v(cml)
.include measure_loop.inc
let repaired = loop_pm_deg
print missing_iload
print short_vload
print zero_vload
print repaired

* a sweep that ends below the crossover
alter @ic[acmag] = 0
alter @vc[acmag] = 1
ac dec 20 1 100k
alter @vc[acmag] = 0
alter @ic[acmag] = 1
ac dec 20 1 100k
let loop_vdrive = ac3.v(cm)
let loop_vload = ac3.v(cml)
let loop_idrive = ac4.i(vc)
let loop_iload = 1 - loop_idrive
.include measure_loop.inc
let no_crossover = loop_pm_deg

print no_crossover
.endc
.end
