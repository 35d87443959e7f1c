Cw0 a1 vss 1.0e-14
Cw1 b1 vss 1.0x-14
