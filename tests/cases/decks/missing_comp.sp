deck that instantiates the comparator without including it
.include ../../../spice/zifamp_core.spice
.include ../../../spice/zifamp_ota.spice
.include ../../../spice/zifamp_cmfb.spice
Xcore vdd 0 gp gn outp outn trimp trimn vcmref ib_ota ib_cmfb outp outn 0 zifamp_core
Xcomp vdd 0 clk 0 outp outn q
+ zifamp_comp
Rload outp 0 1k
.end
