* continuous-time common-mode feedback
.subckt zifamp_cmfb vdd vss outp outn vcmref cmfb ib

* bias diode, 10 uA from zifamp_bias
XMPB ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* output common-mode sense, halved into the error amplifier's range
XRA1 outp sa vss rppd w=0.5u l=196.65u $ 100 kohm unit, 200 kohm a side beside the network's 5.1 kohm
XRA2 sa sense vss rppd w=0.5u l=196.65u
XRA3 outn sb vss rppd w=0.5u l=196.65u
XRA4 sb sense vss rppd w=0.5u l=196.65u
XRB1 sense vss vss rppd w=0.5u l=196.65u

* matching divider on vcmref
XRR1 vcmref ref vss rppd w=0.5u l=196.65u
XRR2 ref vss vss rppd w=0.5u l=196.65u

* error amplifier, dominant pole at y
XMPT tail ib vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA, 1/5 of the diode
XRD1 tail s1 vss rppd w=0.5u l=196.65u $ 100 kohm degeneration sets gm near 6 uS while the tail slews y at 0.2 V/us
XRD2 tail s2 vss rppd w=0.5u l=196.65u
XMP1 y sense s1 s1 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ moderate inversion at 1 uA (IC 3), 8 um2 for matching
XMP2 dm ref s2 s2 sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1 dm dm vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 16 um2, so its mismatch refers to the input at about 1 mV
XMN2 y dm vss vss sg13_lv_nmos w=2u l=8u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCY y vss cap_cmim w=82u l=82u $ 10 pF: crossover 0.39 to 0.75 MHz, 62 degrees or more on the extracted core, and y slews 40 % faster at start-up than with 14 pF

* transconductor into the cmfb diode, degenerated to hold down the loop gain
XMNS cmfb y sd0 vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 20 uA at its balance point; with 2.5 kohm below it y sits near the mirror diode, which keeps the systematic offset small
XRSD sd0 vss vss rppd w=0.5u l=4.65u $ 2.5 kohm
XMPD cmfb cmfb vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 20 uA at 2 uA/um, the steered loads are 23x
.ends zifamp_cmfb
