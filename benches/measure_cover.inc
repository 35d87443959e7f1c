* trim lsb from the codes +31 and -31, and the offset at code 0 against the reach of the end that moves it toward zero
unlet cover cover_reach cover_lsb cover_ok
let cover_ok = (length(cover_vos0) eq 1) * (length(cover_vos_plus) eq 1) * (length(cover_vos_minus) eq 1)
if cover_ok
  * shift toward zero at either end, a zero offset counted as positive
  let cover_sign = 1 - 2 * (cover_vos0 lt 0)
  let cover_toward_plus = cover_sign * (cover_vos0 - cover_vos_plus)
  let cover_toward_minus = cover_sign * (cover_vos0 - cover_vos_minus)
  let cover_sides = (cover_toward_plus gt 0) + (cover_toward_minus gt 0)
  if cover_sides eq 1
    let cover_reach = cover_toward_plus
    if cover_toward_minus gt 0
      let cover_reach = cover_toward_minus
    end
    let cover = abs(cover_vos0) / cover_reach
    let cover_lsb = (cover_vos_plus - cover_vos_minus) / 62
  else
    echo error: measure_cover needs exactly one of the codes +31 and -31 to move the offset toward zero
  end
else
  echo error: measure_cover needs the scalars cover_vos0 and cover_vos_plus and cover_vos_minus
end
