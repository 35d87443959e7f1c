* levels of t5..t0 for a signed trim code, 1 for high, with t5 high when the magnitude goes to trimn
unlet bits_levels bits_ok
let bits_ok = length(bits_code) eq 1
if bits_ok
  let bits_ok = (abs(bits_code) le 31) * (floor(bits_code) eq bits_code)
end
if bits_ok
  let bits_magnitude = abs(bits_code)
  let bits_levels = vector(6)
  let bits_levels[0] = bits_code lt 0
  let bits_levels[1] = floor(bits_magnitude / 16)
  let bits_levels[2] = floor(bits_magnitude / 8) - 2 * floor(bits_magnitude / 16)
  let bits_levels[3] = floor(bits_magnitude / 4) - 2 * floor(bits_magnitude / 8)
  let bits_levels[4] = floor(bits_magnitude / 2) - 2 * floor(bits_magnitude / 4)
  let bits_levels[5] = bits_magnitude - 2 * floor(bits_magnitude / 2)
else
  echo error: measure_bits needs bits_code as one whole number from -31 to 31
end
