trim dac steps with missing or garbled inputs

R1 a 0 1k

.control
set num_threads=1
op

* step_vos_minus is never set
let step_vos_plus = 15.5m
let step_size = 1
let step_vos_low = 7m
let step_vos_high = 7.55m
.include measure_step.inc
let missing_minus = step_err_lsb

* both ends at one offset
let step_vos_minus = 15.5m
.include measure_step.inc
let ends_equal = step_err_lsb

let step_vos_minus = -15.5m
let step_size = 0
.include measure_step.inc
let size_zero = step_err_lsb

let step_size = 1
let step_vos_high = vector(2) * 1m
.include measure_step.inc
let high_vector = step_err_lsb

let step_vos_high = 7.55m
.include measure_step.inc
let step_repaired = step_err_lsb

print missing_minus
print ends_equal
print size_zero
print high_vector
print step_repaired
.endc
.end
