* zifamp top level
.subckt zifamp vdd vss en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop
Xcore vdd vss gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb outp outn g16 zifamp_core
Xbias vdd vss en ibias ib_ota ib_cmfb ib_trim zifamp_bias
Xtrim vdd vss ib_trim half t5 t4 t3 t2 t1 t0 trimp trimn zifamp_trim
Xcomp vdd vss cclk chop outp outn q zifamp_comp
Xfb vdd vss inp inn gp gn outp outn sh g16 zifamp_fbnet
Xwires vss outp outn trimp trimn q zifamp_wires
.ends zifamp

* estimated wire loads of the top level
* the openloop and stability benches build the top level by hand and take their loads from here
.subckt zifamp_wires vss outp outn trimp trimn q
Cw1 outp vss 30f
Cw2 outn vss 30f
Cw3 trimp vss 20f
Cw4 trimn vss 20f
Cw5 q vss 5f
.ends zifamp_wires
