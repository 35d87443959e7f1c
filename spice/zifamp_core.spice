* ota and cmfb, one layout
.subckt zifamp_core vdd vss gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb
Xota vdd vss gp gn outp outn trimp trimn cmfb ib_ota zifamp_ota
Xcmfb vdd vss outp outn vcmref cmfb ib_cmfb zifamp_cmfb
.ends zifamp_core
