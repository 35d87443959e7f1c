Cw0 a1 vss 1.0e-14
Cw1 b1 vss 1.0e-14
L1 a1 b1 1n
