* the core's cells in schematic form, cut down to the stage-1 common-mode loop
.subckt zifamp_ota vdd vss gp gn outp outn trimp trimn cmfb ib g16
XMN3 trimp cm1 vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ load
XMN4 trimn cm1 vss vss sg13_lv_nmos w=32u
+ l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRS1 x1 cm1 vss rppd w=0.5u l=590.49u
XRS2 x2 cm1 vss rppd w=0.5u l=590.49u
XMN5 x1 vcasc trimp vss sg13_lv_nmos w=160u l=0.5u ng=16
.ends zifamp_ota
.subckt zifamp_cmfb vdd vss outp outn vcmref cmfb ib
XMP1 y sense s1 s1 sg13_lv_pmos w=4u l=2u ng=1
.ends zifamp_cmfb
.subckt zifamp_core vdd vss gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb sensep sensen g16
Xota vdd vss gp gn outp outn trimp trimn cmfb ib_ota g16 zifamp_ota
Xcmfb vdd vss sensep sensen vcmref cmfb ib_cmfb zifamp_cmfb
.ends zifamp_core
