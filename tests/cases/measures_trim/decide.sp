comparator decision times from a q of known edges

* q crosses 0.6 V rising at 120 ns, falling at 620 ns and rising again at 1.51 us
Vq q 0 pwl(0 0 110n 0 130n 1.2 600n 1.2 640n 0 1.5u 0 1.52u 1.2 2u 1.2)
Rq q 0 1k

.control
set num_threads=1
tran 1n 2u 0 1n

let decide_q = v(q)
let decide_high = 1.2
let decide_window = 250n
let decide_read = 240n

let decide_edge = 100n
let decide_rise = 1
.include measure_decide.inc
let rise_time = decide_time
let rise_ok = decide_ok

let decide_edge = 580n
let decide_rise = 0
.include measure_decide.inc
let fall_time = decide_time
let fall_ok = decide_ok

* each edge with the other direction: q starts on the far side
let decide_edge = 100n
.include measure_decide.inc
let rise_as_fall_time = decide_time
let rise_as_fall_ok = decide_ok
let decide_edge = 580n
let decide_rise = 1
.include measure_decide.inc
let fall_as_rise_time = decide_time
let fall_as_rise_ok = decide_ok

* q high through the whole window of a rising decision
let decide_edge = 200n
.include measure_decide.inc
let held_time = decide_time
let held_ok = decide_ok

* q rises 310 ns after the edge, past the window
let decide_edge = 1.2u
.include measure_decide.inc
let late_time = decide_time
let late_ok = decide_ok

print rise_time rise_ok fall_time fall_ok rise_as_fall_time rise_as_fall_ok
print fall_as_rise_time fall_as_rise_ok held_time held_ok late_time late_ok
.endc
.end
