* bench sources around the whole circuit: supplies, clock, enable, bias current, reference
Vdd vdd 0 {vdd}
Vddl vddl 0 {vdd}
Vclk clks 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
Rclk clks clk 50
Cclk clk 0 20f
Ven ens 0 pulse(0 {vdd} 1u 1n 1n 1 2)
Ren ens en 50
Cen en 0 20f
Iib vdd ibias 10u
Rib vdd ibias 10meg
Cib ibias 0 0.2p
Vcm vcmsrc 0 0.6
Rcm vcmsrc vcmref 500
CLp outp 0 1p
CLn outn 0 1p
