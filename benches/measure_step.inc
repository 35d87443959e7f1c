* step between two trim settings in lsb of the line through the codes +31 and -31, and its error against the
* step it should make (1 at a carry, 0.5 for the half-lsb cell)
unlet step_unit step_lsb step_err_lsb step_ok
let step_ok = (length(step_vos_plus) eq 1) * (length(step_vos_minus) eq 1) * (length(step_vos_low) eq 1) * (length(step_vos_high) eq 1) * (length(step_size) eq 1)
if step_ok
  let step_ok = (step_vos_plus ne step_vos_minus) * (step_size gt 0)
end
if step_ok
  let step_unit = (step_vos_plus - step_vos_minus) / 62
  let step_lsb = (step_vos_high - step_vos_low) / step_unit
  let step_err_lsb = abs(step_lsb - step_size)
else
  echo error: measure_step needs the scalars step_vos_low and step_vos_high and step_vos_plus apart from step_vos_minus and a positive step_size
end
