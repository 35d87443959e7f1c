* zifamp_core, extracted by Magic
.subckt zifamp_core vdd vss gp gn outp outn
Rfloat0 net_14_55_n176_01 0 1e15
X0 outp ib_ota vdd vdd sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
Cw0 gp gn 2e-15
Cw1 gp vss 1.0e-14
Cw2 gn vss 9.8e-15
Cw3 outp vss 1.2e-13
Cw4 outn vss 1.16e-13
Cw5 outp gp 3e-16
Cw6 outn gn 3e-16
Cw7 xota_x1 vss 2e-13
Cw8 xota_x2 vss 2.05e-13
Cw9 xota_z1 outn 4e-14
Cw10 xota_z2 outp 4.1e-14
Cw11 xota_x1s vss 3.75e-14
Cw12 xota_x2s vss 3.7e-14
Cw13 sensep vss 2e-14
Cw14 sensen vss 1.95e-14
.ends
