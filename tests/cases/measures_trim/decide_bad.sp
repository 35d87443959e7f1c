comparator decision times with missing or garbled inputs

Vq q 0 pwl(0 0 110n 0 130n 1.2 2u 1.2)
Rq q 0 1k

.control
set num_threads=1
tran 1n 2u 0 1n

* decide_q is never set
let decide_high = 1.2
let decide_window = 250n
let decide_read = 240n
let decide_edge = 100n
let decide_rise = 1
.include measure_decide.inc
let missing_q = decide_time

let decide_q = v(q)[0,999]
.include measure_decide.inc
let short_q = decide_time

let decide_q = v(q)
let decide_edge = 1.9u
.include measure_decide.inc
let window_past_end = decide_time

let decide_edge = 100n
let decide_read = 250n
.include measure_decide.inc
let read_after_window = decide_time

let decide_read = 240n
.include measure_decide.inc
let decide_repaired = decide_time

print missing_q
print short_q
print window_past_end
print read_after_window
print decide_repaired
.endc
.end
