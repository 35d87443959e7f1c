* two pairs 6 % apart, the larger first in one and second in the other; one pair 4.9 % apart
Cw0 a1 vss 1.06e-14
Cw1 b1 vss 1.0e-14
Cw2 a2 vss 1.0e-14
Cw3 b2 vss 1.06e-14
Cw4 a3 vss 1.049e-14
Cw5 b3 vss 1.0e-14
