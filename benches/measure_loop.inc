* loop gain by tian's two injections at one break, its crossover and phase margin
* voltages either side of the voltage probe, currents from the break into either side under the current probe
unlet loop_tv loop_ti loop_t loop_db loop_phase loop_dc_db loop_f0_hz loop_pm_deg loop_worst_hz loop_ok
let loop_last = length(frequency) - 1
let loop_ok = (length(loop_vdrive) eq length(frequency)) * (length(loop_vload) eq length(frequency)) * (length(loop_idrive) eq length(frequency)) * (length(loop_iload) eq length(frequency))
if loop_ok
  let loop_ok = 0
  let loop_tv = -loop_vdrive / loop_vload
  let loop_ti = loop_idrive / loop_iload
  let loop_t = (loop_tv * loop_ti - 1) / (loop_tv + loop_ti + 2)
  let loop_db = db(loop_t)
  let loop_phase = 180 / pi * cph(loop_t)
  let loop_ok = (real(loop_t[0]) gt 0) * (loop_db[0] gt 0)
  if loop_ok eq 0
    echo error: measure_loop found no negative feedback with a gain above 1 at the start of the sweep
  end
else
  echo error: measure_loop needs loop_vdrive loop_vload loop_idrive and loop_iload as long as the sweep
end

* every crossing of unity gain, up or down, interpolated linearly in frequency as meas does; the margin is
* the least over them, since a resonance inside the loop can bring the gain back above unity
if loop_ok
  let loop_crossings = 0
  let loop_index = 1
  while loop_index le loop_last
    let loop_below = loop_index - 1
    if (loop_db[loop_below] gt 0) ne (loop_db[loop_index] gt 0)
      let loop_fraction = loop_db[loop_below] / (loop_db[loop_below] - loop_db[loop_index])
      let loop_f_hz = real(frequency[loop_below] + loop_fraction * (frequency[loop_index] - frequency[loop_below]))
      let loop_margin = 180 + loop_phase[loop_below] + loop_fraction * (loop_phase[loop_index] - loop_phase[loop_below])
      if loop_crossings eq 0
        let loop_f0_hz = loop_f_hz
        let loop_pm_deg = loop_margin
        let loop_worst_hz = loop_f_hz
      end
      if loop_margin lt loop_pm_deg
        let loop_pm_deg = loop_margin
        let loop_worst_hz = loop_f_hz
      end
      let loop_crossings = loop_crossings + 1
    end
    let loop_index = loop_index + 1
  end
  let loop_ok = loop_crossings gt 0
  if loop_ok eq 0
    echo error: measure_loop found no crossover within the sweep
  end
end

if loop_ok
  let loop_dc_db = loop_db[0]
end
