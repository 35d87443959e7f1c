* two-stage miller ota, pmos input pair, cascoded nmos loads
* device numbers in the comments are from sizing/devices.csv (tt, 27 C)
.subckt zifamp_ota vdd vss gp gn outp outn trimp trimn cmfb ib

* bias diode, 20 uA from zifamp_bias
XMPB ib ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 1 uA/um; |vth| 0.35 V and K_n 80 uA/V2 at l=0.5u give vsd,sat near 0.14 V

* tail, 12x the diode
XMPT tail ib vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ 240 uA; at 1 uA/um it keeps 0.12 V of room down to ss_cold

* input pair, body tied to its source
XMP1 x1 gp tail tail sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ 120 uA a side at 0.6 uA/um, moderate inversion (n 1.23, K_n 83 uA/V2): gm1 1.6 mS; lambda 0.07/V at l=1u for stage 1's gain
XMP2 x2 gn tail tail sg13_lv_pmos w=200u l=1u ng=20 as=41p ad=38p ps=228.2u pd=207.6u

* cascoded nmos loads; gates follow stage 1's own common mode through rsense
XMN5 x1 vcasc trimp vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ 3 uA/um at l=0.5u (vth 0.27 V) leaves 0.2 V on each device
XMN6 x2 vcasc trimn vss sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMN3 trimp cm1 vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ vth 0.23 V at l=2u puts vgs, and so stage 1's output common mode, near 0.4 V; 80 um2 keeps its flicker noise below the pair's
XMN4 trimn cm1 vss vss sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XRS1 x1 cm1 vss rppd w=0.5u l=576.6u $ 300 kohm, three times the pair's ro of 1/(0.07/V * 120 uA)
XRS2 x2 cm1 vss rppd w=0.5u l=576.6u

* cascode gate, one load's vgs plus 10 uA across 15 kohm
XMPC vcasc ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 uA
XRC vcasc vrep vss rppd w=0.5u l=28.6u $ 15 kohm, 0.15 V above the replica
XMN7 vrep vrep vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ load replica at 2.5 uA/um, near the loads' 3 uA/um

* second stage, 5x the loads
XMN8 outn x1 vss vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u $ 600 uA, gm2 near 6 mS; same l as the loads so it mirrors them
XMN9 outp x2 vss vss sg13_lv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u
XMP10 outn ib vdd vdd sg13_lv_pmos w=150u l=0.5u ng=15 as=30p ad=30p ps=166u pd=166u $ fixed 150 uA, a quarter of the load, so the cmfb can always pull the outputs down
XMP11 outp ib vdd vdd sg13_lv_pmos w=150u l=0.5u ng=15 as=30p ad=30p ps=166u pd=166u
XMP12 outn cmfb vdd vdd sg13_lv_pmos w=230u l=0.5u ng=23 as=45.2p ad=45.2p ps=249u pd=249u $ steered 460 uA, 23x the cmfb diode
XMP13 outp cmfb vdd vdd sg13_lv_pmos w=230u l=0.5u ng=23 as=45.2p ad=45.2p ps=249u pd=249u

* miller compensation
XCC1 x1 z1 cap_cmim w=49u l=49u $ 3.6 pF at 1.5 fF/um2, gm1/(2 pi cc) near 60 MHz at tt and above 40 MHz at ss_hot
XRZ1 z1 outn vss rppd w=2u l=2.04u $ 300 ohm, above 1/gm2 so the zero sits in the left half plane
XCC2 x2 z2 cap_cmim w=49u l=49u
XRZ2 z2 outp vss rppd w=2u l=2.04u

* estimated wire loads
Cw1 x1 vss 10f
Cw2 x2 vss 10f
Cw3 tail vss 10f
.ends zifamp_ota
