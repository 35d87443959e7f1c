trim cover and lsb from known offsets at codes 0, +31 and -31

R1 a 0 1k

.control
set num_threads=1
op

* +3 mV, +31 takes it 12 mV down and -31 18 mV up: cover 0.25, lsb -30 mV / 62
let cover_vos0 = 3m
let cover_vos_plus = -9m
let cover_vos_minus = 21m
.include measure_cover.inc
let positive_plus_cover = cover
let positive_plus_reach = cover_reach
let positive_plus_lsb = cover_lsb

* the same with the ends swapped
let cover_vos_plus = 21m
let cover_vos_minus = -9m
.include measure_cover.inc
let positive_minus_cover = cover
let positive_minus_lsb = cover_lsb

* -3 mV with either end toward zero
let cover_vos0 = -3m
let cover_vos_plus = 9m
let cover_vos_minus = -21m
.include measure_cover.inc
let negative_plus_cover = cover
let cover_vos_plus = -21m
let cover_vos_minus = 9m
.include measure_cover.inc
let negative_minus_cover = cover

* the end away from zero moves less than the one toward it: cover 1/6
let cover_vos0 = 3m
let cover_vos_plus = -15m
let cover_vos_minus = 9m
.include measure_cover.inc
let far_plus_cover = cover
let cover_vos_plus = 9m
let cover_vos_minus = -15m
.include measure_cover.inc
let far_minus_cover = cover

* an offset beyond the reach
let cover_vos0 = 20m
let cover_vos_plus = 5m
let cover_vos_minus = 35m
.include measure_cover.inc
let beyond_cover = cover

print positive_plus_cover positive_plus_reach positive_plus_lsb positive_minus_cover positive_minus_lsb
print negative_plus_cover negative_minus_cover far_plus_cover far_minus_cover beyond_cover
.endc
.end
