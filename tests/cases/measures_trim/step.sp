trim dac steps from known offsets, with the ends 31 mV apart (0.5 mV per code)

R1 a 0 1k

.control
set num_threads=1
op

let step_vos_plus = 15.5m
let step_vos_minus = -15.5m

* a carry of 0.55 mV, 1.1 lsb
let step_size = 1
let step_vos_low = 7m
let step_vos_high = 7.55m
.include measure_step.inc
let carry_unit = step_unit
let carry_lsb = step_lsb
let carry_err = step_err_lsb

* the two settings swapped
let step_vos_low = 7.55m
let step_vos_high = 7m
.include measure_step.inc
let swapped_lsb = step_lsb
let swapped_err = step_err_lsb

* a short carry of 0.45 mV, 0.9 lsb
let step_vos_low = -8m
let step_vos_high = -7.55m
.include measure_step.inc
let short_err = step_err_lsb

* the dac the other way round
let step_vos_plus = -15.5m
let step_vos_minus = 15.5m
let step_vos_low = -7m
let step_vos_high = -7.55m
.include measure_step.inc
let inverted_unit = step_unit
let inverted_lsb = step_lsb
let inverted_err = step_err_lsb

* half-lsb cell of 0.24 mV, 0.48 lsb
let step_vos_plus = 15.5m
let step_vos_minus = -15.5m
let step_size = 0.5
let step_vos_low = 0.1m
let step_vos_high = 0.34m
.include measure_step.inc
let half_lsb = step_lsb
let half_err = step_err_lsb

print carry_unit carry_lsb carry_err swapped_lsb swapped_err short_err
print inverted_unit inverted_lsb inverted_err half_lsb half_err
.endc
.end
