* the core in the form of a layout extraction, cut down to the stage-1 common-mode loop
.subckt zifamp_core vdd vss gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb sensep sensen g16
X7 trimp xota_cm1 vss vss sg13_lv_nmos w=8u l=2u
X8 vss xota_cm1 trimn vss sg13_lv_nmos w=8u l=2u
X9 trimn xota_cm1 vss vss sg13_lv_nmos w=8u l=2u
X18 xota_x1 xota_cm1 cap_cmim l=26u w=26u
X20 xota_x1 xota_cm1 vss rppd l=31.69u w=0.5u b=17 ps=0.18u
Cw1 xota_cm1 vss 1.5e-15
.ends zifamp_core
