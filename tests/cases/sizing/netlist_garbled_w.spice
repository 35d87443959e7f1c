* a width that is not a number
.subckt cell_a a b vss
XM1 a b vss vss sg13_lv_nmos w=2.u5 l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends cell_a
