* two-stage miller ota, pmos input pair, cascoded nmos loads
* device numbers in the comments are from sizing/devices.csv (tt, 27 C)
.subckt zifamp_ota vdd vss gp gn outp outn trimp trimn cmfb ib g16

* bias diode, 20 uA from zifamp_bias
XMPB ib ib vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ 1 uA/um at l=0.5u (IC 3 from n 1.25, K_n 80 uA/V2), vsd,sat 0.15 V simulated at tt

* tail, 12x the diode
XMPT tail ib vdd vdd sg13_lv_pmos w=240u l=0.5u ng=24 as=48.6p ad=45.6p ps=269.7u pd=249.1u $ 240 uA at the diode's density; 0.20 V across it at ss_cold in the openloop bench

* input pair, body tied to its source
XMP1 x1 gp tail tail sg13_lv_pmos w=300u l=1.5u ng=30 as=60p ad=57p ps=332u pd=311.4u $ 120 uA a side at 0.4 uA/um, moderate inversion (IC 3.6 from n 1.22, K_n 84 uA/V2): gm1 1.55 mS estimated, 1.66 mS simulated at tt; l=1.5u (lambda 0.05/V) for stage 1's gain, as l=2u cost 20 degrees of phase margin
XMP2 x2 gn tail tail sg13_lv_pmos w=300u l=1.5u ng=30 as=60p ad=57p ps=332u pd=311.4u

* cascoded nmos loads; gates follow stage 1's own common mode through rsense
XMN5 x1 vcasc trimp vss sg13_lv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ 0.75 uA/um at l=0.5u, vds,sat 0.12 V at tt; load and cascode share the loads' vgs less both saturation voltages, so each mV saved here is room
XMN6 x2 vcasc trimn vss sg13_lv_nmos w=160u l=0.5u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMN3 trimp cm1 vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u $ 3.75 uA/um; vth 0.23 V at l=2u puts vgs, and so stage 1's output common mode, at 0.42 V (tt); 64 um2 keeps its flicker noise below the pair's
XMN4 trimn cm1 vss vss sg13_lv_nmos w=32u l=2u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRS1 x1 cm1 vss rppd w=0.5u l=590.49u $ 300 kohm, 1.9 times the pair's ro of 1/(0.053/V * 120 uA)
XRS2 x2 cm1 vss rppd w=0.5u l=590.49u
XCS1 x1 cm1 cap_cmim w=26u l=26u $ 1 pF across each sense resistor holds stage 1's common-mode loop, whose pole at cm1 left it ringing at 1.3 MHz
XCS2 x2 cm1 cap_cmim w=26u l=26u

* cascode gate, one load's vgs plus 10 uA across 13 kohm
XMPC vcasc ib vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 10 uA
XRC vcasc vrep vss rppd w=0.5u l=25.32u $ 13 kohm, 0.13 V above the replica: of the shifts from 13 to 21 kohm it gave the most gain at ff, 85 C
XMN7 vrep vrep vss vss sg13_lv_nmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u $ load replica at 3.1 uA/um, near the loads' 3.75 uA/um

* second stage, 5x the loads
XMN8 outn x1 vss vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u $ 5x the load: 665 uA with its drain at 0.6 V, gm2 6.3 mS simulated at tt; same l as the loads so it mirrors them
XMN9 outp x2 vss vss sg13_lv_nmos w=160u l=2u ng=16 as=33.4p ad=30.4p ps=186.7u pd=166.1u
XMP10 outn ib vdd vdd sg13_lv_pmos w=150u l=0.5u ng=15 as=30p ad=30p ps=166u pd=166u $ fixed 150 uA, a quarter of the load, so the cmfb can always pull the outputs down
XMP11 outp ib vdd vdd sg13_lv_pmos w=150u l=0.5u ng=15 as=30p ad=30p ps=166u pd=166u
XMP12 outn cmfb vdd vdd sg13_lv_pmos w=230u l=0.5u ng=23 as=45.2p ad=45.2p ps=249u pd=249u $ steered 460 uA, 23x the cmfb diode
XMP13 outp cmfb vdd vdd sg13_lv_pmos w=230u l=0.5u ng=23 as=45.2p ad=45.2p ps=249u pd=249u

* miller compensation, split: the part on x1s and x2s leaves while g16 is high
* an open switch leaves x1s and x2s floating on its leakage at 0.16 to 0.58 V (ff_cold to ss_cold), and they follow
* the outputs' swing, so at ff_cold more than 0.16 V peak a side takes them below vss toward the substrate junction.
* closing the switches dumps their offset from x1 and x2 into stage 1: 81 mV of output common mode at tt, gone in 2 us
XCC1 x1 z1 cap_cmim w=28u l=28u $ 1.18 pF, all of Cc at gain 16: loop crossover 8.4 to 14 MHz at beta 0.064 simulated
XCW1 x1s z1 cap_cmim w=44u l=44u $ 2.91 pF, with XCC1 the gain-4 Cc of 4.09 pF: gm1/(2 pi cc) 60 MHz estimated
XMW1 x1 g4 x1s vss sg13_lv_nmos w=100u l=0.13u ng=10 as=19p ad=22p ps=103.8u pd=124.4u $ Ron 80 ohm at ss_cold and 20 ohm at tt beside Rz of 300 ohm; the floating plate x1s takes the inner diffusions
XRZ1 z1 outn vss rppd w=2u l=2.05u $ 300 ohm, above 1/gm2 so the zero sits in the left half plane
XCC2 x2 z2 cap_cmim w=28u l=28u
XCW2 x2s z2 cap_cmim w=44u l=44u
XMW2 x2 g4 x2s vss sg13_lv_nmos w=100u l=0.13u ng=10 as=19p ad=22p ps=103.8u pd=124.4u
XRZ2 z2 outp vss rppd w=2u l=2.05u

* g4, the switches' gate, high at gain 4
XMI1 g4 g16 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ charges both switch gates, 0.4 pF, in a few ns
XMI2 g4 g16 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends zifamp_ota
