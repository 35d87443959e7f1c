* 6-bit sign-magnitude current trim dac with a half-lsb cell
.subckt zifamp_trim_unit vdd vss bias sp sn sd trimp trimn
XMPU u bias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.83 uA, 1/12 of the diode; 8 um2 holds a unit's mismatch near 1 %
XMSP trimp sp u vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small switches, each steers under 1 uA
XMSN trimn sn u vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSD vss sd u vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends zifamp_trim_unit

.subckt zifamp_trim_half vdd vss bias sp sn sd trimp trimn
XMPU1 m bias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two units in series give half the unit current
XMPU2 u bias m vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSP trimp sp u vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSN trimn sn u vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMSD vss sd u vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends zifamp_trim_half

.subckt zifamp_trim_nand vdd vss a b y
XMP1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small gate, it drives a few switch gates at dc
XMP2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1 y a mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 mid b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends zifamp_trim_nand

.subckt zifamp_trim vdd vss ib half t5 t4 t3 t2 t1 t0 trimp trimn

* bias diode
XMPB ib ib vdd vdd sg13_lv_pmos w=24u l=4u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u $ 10 uA from zifamp_bias in 12 unit fingers; lsb 0.83 uA, about 0.5 mV at gm1 1.6 mS

* sign
XMPI t5b t5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives six nand inputs
XMNI t5b t5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* steering decode, low selects; t5 high sends the magnitude to trimn
Xd0p vdd vss t0 t5b p0 zifamp_trim_nand
Xd0n vdd vss t0 t5 n0 zifamp_trim_nand
Xd1p vdd vss t1 t5b p1 zifamp_trim_nand
Xd1n vdd vss t1 t5 n1 zifamp_trim_nand
Xd2p vdd vss t2 t5b p2 zifamp_trim_nand
Xd2n vdd vss t2 t5 n2 zifamp_trim_nand
Xd3p vdd vss t3 t5b p3 zifamp_trim_nand
Xd3n vdd vss t3 t5 n3 zifamp_trim_nand
Xd4p vdd vss t4 t5b p4 zifamp_trim_nand
Xd4n vdd vss t4 t5 n4 zifamp_trim_nand
Xdhp vdd vss half t5 ph zifamp_trim_nand
Xdhn vdd vss half t5b nh zifamp_trim_nand

* half-lsb cell, opposite the sign while half is high
Xuh vdd vss ib ph nh half trimp trimn zifamp_trim_half

* bit 0
Xu0 vdd vss ib p0 n0 t0 trimp trimn zifamp_trim_unit

* bit 1
Xu1a vdd vss ib p1 n1 t1 trimp trimn zifamp_trim_unit
Xu1b vdd vss ib p1 n1 t1 trimp trimn zifamp_trim_unit

* bit 2
Xu2a vdd vss ib p2 n2 t2 trimp trimn zifamp_trim_unit
Xu2b vdd vss ib p2 n2 t2 trimp trimn zifamp_trim_unit
Xu2c vdd vss ib p2 n2 t2 trimp trimn zifamp_trim_unit
Xu2d vdd vss ib p2 n2 t2 trimp trimn zifamp_trim_unit

* bit 3
Xu3a vdd vss ib p3 n3 t3 trimp trimn zifamp_trim_unit
Xu3b vdd vss ib p3 n3 t3 trimp trimn zifamp_trim_unit
Xu3c vdd vss ib p3 n3 t3 trimp trimn zifamp_trim_unit
Xu3d vdd vss ib p3 n3 t3 trimp trimn zifamp_trim_unit
Xu3e vdd vss ib p3 n3 t3 trimp trimn zifamp_trim_unit
Xu3f vdd vss ib p3 n3 t3 trimp trimn zifamp_trim_unit
Xu3g vdd vss ib p3 n3 t3 trimp trimn zifamp_trim_unit
Xu3h vdd vss ib p3 n3 t3 trimp trimn zifamp_trim_unit

* bit 4
Xu4a vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4b vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4c vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4d vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4e vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4f vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4g vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4h vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4i vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4j vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4k vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4l vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4m vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4n vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4o vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit
Xu4p vdd vss ib p4 n4 t4 trimp trimn zifamp_trim_unit

* estimated wire loads
Cw1 trimp vss 30f
Cw2 trimn vss 30f
Cw3 ib vss 30f
.ends zifamp_trim
