* two-stage miller ota, pmos input pair, cascoded nmos loads
.subckt zifamp_ota vdd vss gp gn outp outn trimp trimn cmfb ib

* bias diode, 20 uA from zifamp_bias at 1 uA/um
XMPB ib ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 1 uA/um keeps vsd,sat near 0.14 V for the tail

* tail, 9x the diode
XMPT tail ib vdd vdd sg13_lv_pmos w=180u l=0.5u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u $ 180 uA, 90 uA a side

* input pair, body tied to its source
XMP1 x1 gp tail tail sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ gm/id 16 at 0.56 uA/um gives gm1 1.5 mS; l=1u for ro
XMP2 x2 gn tail tail sg13_lv_pmos w=160u l=1u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u

* cascoded nmos loads; gates follow stage 1's own common mode through rsense
XMN5 x1 vcasc trimp vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ vgs 0.35 V at 90 uA leaves 0.2 V on each device
XMN6 x2 vcasc trimn vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMN3 trimp cm1 vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ vgs near 0.4 V at 90 uA sets stage 1's output common mode
XMN4 trimn cm1 vss vss sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XRS1 x1 cm1 vss rppd w=0.5u l=576.6u $ 300 kohm, far above the pair's 93 kohm ro
XRS2 x2 cm1 vss rppd w=0.5u l=576.6u

* cascode gate, one load's vgs plus 10 uA across 15 kohm
XMPC vcasc ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 uA
XRC vcasc vrep vss rppd w=0.5u l=28.6u $ 15 kohm, 0.15 V above the replica
XMN7 vrep vrep vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ load replica at 5 uA/um

* second stage, 6x the loads
XMN8 outn x1 vss vss sg13_lv_nmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u $ 540 uA, gm2 about 5.4 mS
XMN9 outp x2 vss vss sg13_lv_nmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u
XMP10 outn ib vdd vdd sg13_lv_pmos w=150u l=0.5u ng=15 as=30p ad=30p ps=166u pd=166u $ fixed 150 uA, a quarter of the load
XMP11 outp ib vdd vdd sg13_lv_pmos w=150u l=0.5u ng=15 as=30p ad=30p ps=166u pd=166u
XMP12 outn cmfb vdd vdd sg13_lv_pmos w=230u l=0.5u ng=23 as=45.2p ad=45.2p ps=249u pd=249u $ steered 460 uA, 23x the cmfb diode
XMP13 outp cmfb vdd vdd sg13_lv_pmos w=230u l=0.5u ng=23 as=45.2p ad=45.2p ps=249u pd=249u

* miller compensation
XCC1 x1 z1 cap_cmim w=49u l=49u $ 3.6 pF, gm1/(2 pi cc) = 56 MHz at the 1.27 mS seen at tt
XRZ1 z1 outn vss rppd w=2u l=2.04u $ 300 ohm, above 1/gm2 so the zero sits in the left half plane
XCC2 x2 z2 cap_cmim w=49u l=49u
XRZ2 z2 outp vss rppd w=2u l=2.04u

* estimated wire loads
Cw1 x1 vss 10f
Cw2 x2 vss 10f
Cw3 tail vss 10f
.ends zifamp_ota
