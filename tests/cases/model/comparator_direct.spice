* comparator pair on its inputs without chop switches
.subckt zifamp_comp vdd vss clk chop inp inn q
XM1 da inp tail vss sg13_lv_nmos w=24u l=1u ng=6
XM2 db inn tail vss sg13_lv_nmos w=24u l=1u ng=6
XM0 tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends zifamp_comp
