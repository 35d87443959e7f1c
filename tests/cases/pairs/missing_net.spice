Cw0 a1 vss 1.0e-14
Cw1 c1 vss 1.0e-14
