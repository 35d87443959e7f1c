* known sizes for the netlist reader
.subckt cell_a a b vss
XM1 a b vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u $ not w=99u
XM2 a b vss vss sg13_lv_pmos w=2.5e-6 l=130n as=0.85p ad=0.85p ps=6.68u pd=6.68u
XR1 a b vss rppd w=0.5u
+ l=192u
XC1 a b cap_cmim w=49u l=49u
Xsub a b vss cell_b
.ends cell_a

.subckt cell_b a b vss
XM1 a b vss vss sg13_lv_nmos W = 1u L = 8u ng=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cell_b
