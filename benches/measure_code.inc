* signed trim code from the levels of t5..t0, positive when the magnitude goes to trimp (t5 low)
unlet trim_code code_ok
let code_ok = (length(code_bits) eq 6) * (length(code_threshold) eq 1)
if code_ok
  let code_high = code_bits gt code_threshold
  let code_magnitude = 16 * code_high[1] + 8 * code_high[2] + 4 * code_high[3] + 2 * code_high[4] + code_high[5]
  let trim_code = code_magnitude * (1 - 2 * code_high[0])
else
  echo error: measure_code needs code_bits with the six levels t5 to t0 and a scalar code_threshold
end
