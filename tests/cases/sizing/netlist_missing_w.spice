* a device without a width
.subckt cell_a a b vss
XR1 a b vss rppd l=192u
.ends cell_a
