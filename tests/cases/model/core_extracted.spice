* flat core in the form of a layout extraction: fingers, swapped source and drain, wiring capacitors
.subckt zifamp_core vdd vss gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb sensep sensen g16
X0 xota_x1 gp xota_tail xota_tail sg13_lv_pmos w=10u l=1.5u
X1 xota_tail gp xota_x1 xota_tail sg13_lv_pmos w=10u l=1.5u
X2 xota_x2 gn xota_tail xota_tail sg13_lv_pmos w=10u l=1.5u
X3 xota_tail gn xota_x2 xota_tail sg13_lv_pmos w=10u l=1.5u
X4 vdd ib_ota xota_tail vdd sg13_lv_pmos w=10u l=0.5u
X5 xota_x1 xota_vcasc trimp vss sg13_lv_nmos w=10u l=0.5u
X6 xota_x2 xota_vcasc trimn vss sg13_lv_nmos w=10u l=0.5u
X7 trimp xota_cm1 vss vss sg13_lv_nmos w=8u l=2u
X8 vss xota_cm1 trimn vss sg13_lv_nmos w=8u l=2u
X9 vss xota_x1 outn vss sg13_lv_nmos w=10u l=2u
X10 outn xota_x1 vss vss sg13_lv_nmos w=10u l=2u
X11 outp xota_x2 vss vss sg13_lv_nmos w=10u l=2u
X12 outn ib_ota vdd vdd sg13_lv_pmos w=10u l=0.5u
X13 outp ib_ota vdd vdd sg13_lv_pmos w=10u l=0.5u
X14 xota_x1 xota_z1 cap_cmim l=52u w=52u
X15 outn xota_z1 vss rppd l=2.05u w=2u b=0
X16 xota_z2 xota_x2 cap_cmim l=52u w=52u
X17 xota_z2 outp vss rppd l=2.05u w=2u b=0
X18 xota_x1 xota_cm1 cap_cmim l=26u w=26u
X19 xota_cm1 xota_x2 cap_cmim l=26u w=26u
X20 xota_x1 xota_cm1 vss rppd l=31.69u w=0.5u b=17 ps=0.18u
X21 xota_cm1 xota_x2 vss rppd l=31.69u w=0.5u b=17 ps=0.18u
X22 net_1 sensep vss rppd l=31.79u w=0.5u b=5 ps=0.18u
X23 xcmfb_sense net_1 vss rppd l=31.79u w=0.5u b=5 ps=0.18u
X24 sensen net_2 vss rppd l=31.79u w=0.5u b=5 ps=0.18u
X25 net_2 xcmfb_sense vss rppd l=31.79u w=0.5u b=5 ps=0.18u
X26 vss xcmfb_sense vss rppd l=31.79u w=0.5u b=5 ps=0.18u
Cw0 xota_x1 vss 10f
Cw1 outn xota_x1 3f
Cw2 xota_x1 xota_x2 2f
Cw3 outn vss 20f
Cw4 outp outn 4f
Cw5 xota_x2 vss 11f
.ends
