* bench sources: supply, enable, bias current, common-mode reference and the mixer
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iib vdd ibias 10u
Rib vdd ibias 10meg
Cib ibias 0 0.2p
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcmref 500
Vip mixp 0 {vicm}
Vin mixn 0 {vicm}
Rsp mixp inp 100
Rsn mixn inn 100
