trim code from known levels, and the levels of every code back to the code

R1 a 0 1k

.control
set num_threads=1
op
let code_threshold = 0.6

* t5..t0 at 1.2 V for high and 20 mV for low
let code_bits = vector(6) * 0 + 0.02
let code_bits[1] = 1.2
let code_bits[3] = 1.2
let code_bits[5] = 1.2
.include measure_code.inc
let plus_21 = trim_code
let code_bits[0] = 1.2
.include measure_code.inc
let minus_21 = trim_code

let code_bits = vector(6) * 0 + 0.02
let code_bits[2] = 1.2
let code_bits[4] = 1.2
let code_bits[5] = 1.2
.include measure_code.inc
let plus_11 = trim_code

let code_bits = vector(6) * 0 + 0.02
let code_bits[0] = 1.2
let code_bits[3] = 1.2
let code_bits[4] = 1.2
.include measure_code.inc
let minus_6 = trim_code

let code_bits = vector(6) * 0 + 0.02
let code_bits[0] = 1.2
let code_bits[5] = 1.2
.include measure_code.inc
let minus_1 = trim_code

* levels just either side of the threshold
let code_bits = vector(6) * 0 + 0.55
let code_bits[1] = 0.65
.include measure_code.inc
let plus_16 = trim_code
let code_bits[0] = 0.65
.include measure_code.inc
let minus_16 = trim_code

* sign high with no magnitude
let code_bits = vector(6) * 0 + 0.02
let code_bits[0] = 1.2
.include measure_code.inc
let minus_0 = trim_code

let bits_code = -22
.include measure_bits.inc
let pattern_minus_22 = 100000 * bits_levels[0] + 10000 * bits_levels[1] + 1000 * bits_levels[2] + 100 * bits_levels[3] + 10 * bits_levels[4] + bits_levels[5]
let bits_code = 13
.include measure_bits.inc
let pattern_plus_13 = 100000 * bits_levels[0] + 10000 * bits_levels[1] + 1000 * bits_levels[2] + 100 * bits_levels[3] + 10 * bits_levels[4] + bits_levels[5]

* every code through both snippets
let round_trip_wrong = 0
let round_trip_count = 0
let code = -31
while code le 31
  let bits_code = code
.include measure_bits.inc
  let code_bits = bits_levels * 1.2
.include measure_code.inc
  let round_trip_wrong = round_trip_wrong + (trim_code ne code)
  let round_trip_count = round_trip_count + 1
  let code = code + 1
end

print plus_21 minus_21 plus_11 minus_6 minus_1 plus_16 minus_16 minus_0
print pattern_minus_22 pattern_plus_13
print round_trip_wrong round_trip_count
.endc
.end
