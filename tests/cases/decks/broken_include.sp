deck whose include is not there
.include ../../../spice/zifamp_nothing.spice
Xcomp vdd 0 clk 0 outp outn q zifamp_comp
.end
