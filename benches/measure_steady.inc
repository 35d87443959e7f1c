* time from the first sample until the last one at which either signal lies outside steady_fraction of its
* steady waveform, which is its last whole period repeated back over the record
unlet steady_settle steady_ok steady_out
let steady_last = length(time) - 1
let steady_ok = (length(steady_a) eq length(time)) * (length(steady_b) eq length(time)) * (length(steady_period) eq 1) * (length(steady_fraction) eq 1) * (steady_last ge 2)
if steady_ok
  let steady_step = time[1] - time[0]
  let steady_samples = floor(steady_period / steady_step + 0.5)
  let steady_before = steady_last - 1
  let steady_steps = time[1,steady_last] - time[0,steady_before]
  let steady_ok = (steady_step gt 0) * (steady_fraction gt 0) * (steady_samples ge 2)
  let steady_ok = steady_ok * (vecmax(abs(steady_steps - steady_step)) lt 1e-3 * steady_step)
  let steady_ok = steady_ok * (abs(steady_samples * steady_step - steady_period) lt 1e-3 * steady_step)
  let steady_ok = steady_ok * (steady_last + 1 ge 3 * steady_samples)
end
if steady_ok
  let steady_first_ref = steady_last - steady_samples + 1

  * whole periods backward from the reference, the earliest one clipped at the first sample
  let steady_out = -1
  let steady_hi = steady_first_ref - 1
  while steady_hi ge 0
    let steady_lo = steady_hi - steady_samples + 1
    let steady_ref_lo = steady_first_ref
    if steady_lo lt 0
      let steady_ref_lo = steady_first_ref - steady_lo
      let steady_lo = 0
    end
    let steady_ref_a = steady_a[steady_ref_lo,steady_last]
    let steady_ref_b = steady_b[steady_ref_lo,steady_last]
    let steady_excess_a = abs(steady_a[steady_lo,steady_hi] - steady_ref_a) - steady_fraction * abs(steady_ref_a)
    let steady_excess_b = abs(steady_b[steady_lo,steady_hi] - steady_ref_b) - steady_fraction * abs(steady_ref_b)
    if (vecmax(steady_excess_a) gt 0) + (vecmax(steady_excess_b) gt 0)
      let steady_index = steady_hi - steady_lo
      while steady_index ge 0
        if (steady_excess_a[steady_index] gt 0) + (steady_excess_b[steady_index] gt 0)
          break
        end
        let steady_index = steady_index - 1
      end
      let steady_out = steady_lo + steady_index
      break
    end
    let steady_hi = steady_lo - 1
  end

  * a signal still moving in the period before the reference has not shown its steady waveform
  if steady_out ge steady_first_ref - steady_samples
    let steady_ok = 0
    unlet steady_out
    echo error: measure_steady found the signals out of band within a period of the end of the record
  else
    let steady_settle = 0
    if steady_out ge 0
      let steady_settle = time[steady_out] - time[0]
    end
  end
else
  echo error: measure_steady needs steady_a and steady_b as long as a uniform time of at least three steady_period of whole steps and a positive steady_fraction
end
