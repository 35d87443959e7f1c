* time of the last sample at which either signal is out of its band around its own final value
unlet settle_time settle_ok
let settle_last = length(time) - 1
let settle_ok = (length(settle_a) eq length(time)) * (length(settle_b) eq length(time)) * (length(settle_band_a) eq 1) * (length(settle_band_b) eq 1) * (settle_band_a gt 0) * (settle_band_b gt 0)
if settle_ok
  let settle_excess_a = abs(settle_a - settle_a[settle_last]) - settle_band_a
  let settle_excess_b = abs(settle_b - settle_b[settle_last]) - settle_band_b
  let settle_index = settle_last
  while settle_index gt 0
    if settle_excess_a[settle_index] gt 0
      break
    end
    if settle_excess_b[settle_index] gt 0
      break
    end
    let settle_index = settle_index - 1
  end
  let settle_time = time[settle_index]
else
  echo error: measure_settle needs settle_a and settle_b as long as time and positive scalars settle_band_a and settle_band_b
end
