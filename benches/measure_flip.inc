* input level at the clock edge whose decision first takes q high on a rising ramp
unlet flip_level flip_time flip_good
let flip_last = length(time) - 1
let flip_good = (length(flip_q) eq length(time)) * (length(flip_input) eq length(time)) * (length(flip_edge) eq 1) * (length(flip_period) eq 1) * (length(flip_edges) eq 1) * (length(flip_high) eq 1)
if flip_good
  let flip_good = (flip_high gt 0) * (flip_period gt 0) * (flip_edges ge 1) * (flip_edge ge time[0]) * (flip_edge + flip_edges * flip_period le time[flip_last])
end
if flip_good
  let flip_half = flip_high / 2
  let flip_watch = flip_edge + flip_period / 2
  let flip_limit = flip_edge + flip_edges * flip_period

  * q is watched from half a cycle after the first edge and forced high after the last one, so a q already
  * high reads as the first edge and a q that never rises as the end of the ramp
  let flip_wave = (time ge flip_watch) * (time le flip_limit) * flip_q + (time gt flip_limit) * flip_high
  meas tran flip_time when flip_wave=$&flip_half rise=1 from=$&flip_edge
  let flip_decide = flip_edge + floor((flip_time - flip_edge) / flip_period) * flip_period
  meas tran flip_level find flip_input at=$&flip_decide
else
  echo error: measure_flip needs flip_q and flip_input as long as time and flip_edges of flip_period within the run from flip_edge and a positive flip_high
end
