* cascode bias from the bench current
.subckt zifamp_bias vdd vss en ibias ib_ota ib_cmfb ib_trim

* enable
XMPI enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small inverter, it drives two switch gates
XMNI enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMNE1 ibias enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ takes the 10 uA while disabled
XMNE2 vbn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds the bottom gates at vss

* reference, a low-voltage cascode whose gates differ by 10 uA across 15 kohm
XRB ibias vbn vss rppd w=0.5u l=29.26u $ 0.15 V keeps the bottom devices 0.17 V from source to drain against a vds,sat of 0.15 V (tt)
XMNC0 vbn ibias xa vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ vgs 0.33 V at 10 uA (IC 2.5 at l=0.5u)
XMN0 xa vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 1 uA/um at l=2u for output resistance, vgs 0.33 V

* sinks, pulling from each consumer's pmos diode
XMNC1 ib_ota ibias xb vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 20 uA
XMN1 xb vbn vss vss sg13_lv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMNC2 ib_cmfb ibias xc vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 uA
XMN2 xc vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMNC3 ib_trim ibias xd vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 uA
XMN3 xd vbn vss vss sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* estimated wire loads
Cw1 ib_ota vss 20f
Cw2 ib_cmfb vss 20f
Cw3 ib_trim vss 20f
.ends zifamp_bias
