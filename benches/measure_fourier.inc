* fundamental and third harmonic of fourier_signal at fourier_hz
* the means below are exact projections only on a uniform grid of whole periods
* with the last sample left out, so any other window gives no figure
unlet fourier_h1 fourier_h3 fourier_hd3_dbc fourier_ok
let fourier_last = length(fourier_time) - 1
let fourier_before = fourier_last - 1
let fourier_step = fourier_time[1] - fourier_time[0]
let fourier_steps = fourier_time[1,fourier_last] - fourier_time[0,fourier_before]
let fourier_periods = (fourier_time[fourier_last] - fourier_time[0] + fourier_step) * fourier_hz
let fourier_ok = (length(fourier_signal) eq length(fourier_time)) * (length(fourier_hz) eq 1) * (fourier_hz gt 0)
let fourier_ok = fourier_ok * (vecmax(abs(fourier_steps - fourier_step)) lt 1e-3 * fourier_step)
let fourier_ok = fourier_ok * (abs(fourier_periods - floor(fourier_periods + 0.5)) lt 0.1 * fourier_step * fourier_hz)
let fourier_ok = fourier_ok * (fourier_periods gt 0.5) * (fourier_step * fourier_hz lt 1 / 6)
if fourier_ok
  let fourier_w = 2 * pi * fourier_hz
  let fourier_a1 = 2 * mean(fourier_signal * cos(fourier_w * fourier_time))
  let fourier_b1 = 2 * mean(fourier_signal * sin(fourier_w * fourier_time))
  let fourier_a3 = 2 * mean(fourier_signal * cos(3 * fourier_w * fourier_time))
  let fourier_b3 = 2 * mean(fourier_signal * sin(3 * fourier_w * fourier_time))
  let fourier_h1 = sqrt(fourier_a1 * fourier_a1 + fourier_b1 * fourier_b1)
  let fourier_h3 = sqrt(fourier_a3 * fourier_a3 + fourier_b3 * fourier_b3)
  let fourier_hd3_dbc = 20 * log10(fourier_h3 / fourier_h1)
else
  echo error: measure_fourier needs fourier_signal on a uniform fourier_time of whole periods of fourier_hz with the last sample left out
end
