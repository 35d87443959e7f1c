* ota and cmfb, one layout
* the cmfb senses the outputs through its own pins, which the level above joins to outp and outn,
* so a bench can break both loops at the core's outputs
.subckt zifamp_core vdd vss gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb sensep sensen g16
Xota vdd vss gp gn outp outn trimp trimn cmfb ib_ota g16 zifamp_ota
Xcmfb vdd vss sensep sensen vcmref cmfb ib_cmfb zifamp_cmfb
.ends zifamp_core
