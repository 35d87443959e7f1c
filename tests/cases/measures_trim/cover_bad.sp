trim cover with missing or garbled inputs

R1 a 0 1k

.control
set num_threads=1
op

* cover_vos_minus is never set
let cover_vos0 = 3m
let cover_vos_plus = -9m
.include measure_cover.inc
let missing_minus = cover

* both ends toward zero
let cover_vos_minus = 1m
.include measure_cover.inc
let both_toward = cover

* neither end toward zero
let cover_vos_plus = 5m
let cover_vos_minus = 4m
.include measure_cover.inc
let neither_toward = cover

let cover_vos_plus = vector(3) * 1m - 9m
let cover_vos_minus = 21m
.include measure_cover.inc
let plus_vector = cover

let cover_vos_plus = -9m
.include measure_cover.inc
let cover_repaired = cover

print missing_minus
print both_toward
print neither_toward
print plus_vector
print cover_repaired
.endc
.end
