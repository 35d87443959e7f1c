* a finger count that is not whole
.subckt cell_a a b vss
XM1 a b vss vss sg13_lv_nmos w=20u l=0.5u ng=2.5 as=6.8p ad=3.8p ps=41.36u pd=20.76u
.ends cell_a
