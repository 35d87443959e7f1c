* time from a clock edge until q crosses half its high level in the wanted direction, and whether q left
* one rail and reached the other
unlet decide_time decide_ok decide_good decide_start decide_end decide_cross
let decide_last = length(time) - 1
let decide_good = (length(decide_q) eq length(time)) * (length(decide_edge) eq 1) * (length(decide_high) eq 1) * (length(decide_rise) eq 1) * (length(decide_window) eq 1) * (length(decide_read) eq 1)
if decide_good
  let decide_good = (decide_high gt 0) * (decide_read gt 0) * (decide_read lt decide_window) * (decide_edge ge time[0]) * (decide_edge + decide_window lt time[decide_last])
end
if decide_good
  let decide_half = decide_high / 2
  let decide_read_at = decide_edge + decide_read
  let decide_limit = decide_edge + decide_window
  let decide_away = decide_q
  if decide_rise eq 0
    let decide_away = decide_high - decide_q
  end
  meas tran decide_start find decide_away at=$&decide_edge
  meas tran decide_end find decide_away at=$&decide_read_at

  * q is forced past half after the window so that the crossing always exists. a q that starts on the far
  * side or misses the window reads as the whole window
  let decide_wave = (time le decide_limit) * (decide_start lt decide_half) * decide_away + (time gt decide_limit) * decide_high
  meas tran decide_cross when decide_wave=$&decide_half rise=1 from=$&decide_edge
  let decide_time = decide_cross - decide_edge
  let decide_ok = (decide_start lt 0.1 * decide_high) * (decide_end gt 0.9 * decide_high)
else
  echo error: measure_decide needs decide_q as long as time and a decide_window within the run after decide_edge with decide_read inside it and scalars decide_high and decide_rise
end
