pair and tail headroom of the open-loop bench on fixed node voltages

* the pair's drains 0.40 and 0.45 V under a 0.78 V tail on 1.2 V, so 0.33 V is the least source-to-drain
Vdd vdd 0 1.2
Vg16 g16 0 0
Vgpo gpo 0 0.25
Xcore vdd fake_core

.subckt fake_core vdd
Xota vdd fake_ota
.ends

.subckt fake_ota vdd
Vtail tail 0 0.78
Vx1 x1 0 {vx1}
Vx2 x2 0 {vx2}
.ends

.param vx1=0.40 vx2=0.45

.control
set num_threads=1
op
* open-loop bench operating-point figures
.endc
.end
