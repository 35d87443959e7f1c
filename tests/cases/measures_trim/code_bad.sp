trim code and levels with missing or garbled inputs

R1 a 0 1k

.control
set num_threads=1
op

* code_bits is never set
let code_threshold = 0.6
.include measure_code.inc
let missing_bits = trim_code

let code_bits = vector(5) * 0 + 1.2
.include measure_code.inc
let five_bits = trim_code

let code_bits = vector(6) * 0 + 1.2
let code_threshold = vector(6) * 0 + 0.6
.include measure_code.inc
let threshold_vector = trim_code

let code_threshold = 0.6
.include measure_code.inc
let code_repaired = trim_code

* bits_code is never set
.include measure_bits.inc
let missing_code = bits_levels[0]

let bits_code = 32
.include measure_bits.inc
let code_32 = bits_levels[0]

let bits_code = -2.5
.include measure_bits.inc
let code_fraction = bits_levels[0]

let bits_code = vector(2)
.include measure_bits.inc
let code_vector = bits_levels[0]

let bits_code = -31
.include measure_bits.inc
let bits_repaired = bits_levels[0] + bits_levels[5]

print missing_bits
print five_bits
print threshold_vector
print code_repaired
print missing_code
print code_32
print code_fraction
print code_vector
print bits_repaired
.endc
.end
