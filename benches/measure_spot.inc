* spot_spectrum at spot_index, given only if the sweep puts spot_hz there
unlet spot_value spot_frequency spot_ok
let spot_ok = (length(spot_spectrum) eq length(frequency)) * (length(spot_index) eq 1) * (length(spot_hz) eq 1) * (spot_index ge 0) * (spot_index lt length(frequency)) * (spot_hz gt 0)
if spot_ok
  let spot_ok = abs(real(frequency[spot_index]) / spot_hz - 1) lt 1e-6
end
if spot_ok
  let spot_frequency = real(frequency[spot_index])
  let spot_value = spot_spectrum[spot_index]
else
  echo error: measure_spot needs spot_spectrum over the sweep and a spot_index at which the sweep is at spot_hz
end
