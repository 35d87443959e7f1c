* gain network, gain select and calibration short
.subckt zifamp_fbnet vdd vss inp inn gp gn outp outn sh g16

* inputs, one 1 kohm unit
XRIP inp gp vss rppd w=4u l=15.16u $ 1 kohm unit; 4 um wide for matching, since the units' mismatch across the 0.35 V between the input and output common modes adds to the calibrated offset at the pins
XRIN inn gn vss rppd w=4u l=15.16u

* feedback strings of sixteen units from each output, tapped after four
XRFP1 outp fp1 vss rppd w=4u l=15.16u $ same unit as Rin, so the gain is a count of units
XRFP2 fp1 fp2 vss rppd w=4u l=15.16u
XRFP3 fp2 fp3 vss rppd w=4u l=15.16u
XRFP4 fp3 fp4 vss rppd w=4u l=15.16u
XRFP5 fp4 fp5 vss rppd w=4u l=15.16u
XRFP6 fp5 fp6 vss rppd w=4u l=15.16u
XRFP7 fp6 fp7 vss rppd w=4u l=15.16u
XRFP8 fp7 fp8 vss rppd w=4u l=15.16u
XRFP9 fp8 fp9 vss rppd w=4u l=15.16u
XRFP10 fp9 fp10 vss rppd w=4u l=15.16u
XRFP11 fp10 fp11 vss rppd w=4u l=15.16u
XRFP12 fp11 fp12 vss rppd w=4u l=15.16u
XRFP13 fp12 fp13 vss rppd w=4u l=15.16u
XRFP14 fp13 fp14 vss rppd w=4u l=15.16u
XRFP15 fp14 fp15 vss rppd w=4u l=15.16u
XRFP16 fp15 fp16 vss rppd w=4u l=15.16u

XRFN1 outn fn1 vss rppd w=4u l=15.16u
XRFN2 fn1 fn2 vss rppd w=4u l=15.16u
XRFN3 fn2 fn3 vss rppd w=4u l=15.16u
XRFN4 fn3 fn4 vss rppd w=4u l=15.16u
XRFN5 fn4 fn5 vss rppd w=4u l=15.16u
XRFN6 fn5 fn6 vss rppd w=4u l=15.16u
XRFN7 fn6 fn7 vss rppd w=4u l=15.16u
XRFN8 fn7 fn8 vss rppd w=4u l=15.16u
XRFN9 fn8 fn9 vss rppd w=4u l=15.16u
XRFN10 fn9 fn10 vss rppd w=4u l=15.16u
XRFN11 fn10 fn11 vss rppd w=4u l=15.16u
XRFN12 fn11 fn12 vss rppd w=4u l=15.16u
XRFN13 fn12 fn13 vss rppd w=4u l=15.16u
XRFN14 fn13 fn14 vss rppd w=4u l=15.16u
XRFN15 fn14 fn15 vss rppd w=4u l=15.16u
XRFN16 fn15 fn16 vss rppd w=4u l=15.16u

* gain switches at the virtual ground, drain on the ota input
XMG4P gp g4 fp4 vss sg13_lv_nmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u $ 7 ohm at ss_cold with the channel at 0.365 V, 0.18 % of Rf; 300 um gave 9.9 ohm against the 10 ohm budget
XMG4N gn g4 fn4 vss sg13_lv_nmos w=400u l=0.13u ng=80 as=77.5p ad=76p ps=441u pd=430.4u
XMG16P gp g16 fp16 vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u $ 15 ohm at ss_cold with the channel at 0.32 V, 0.1 % of Rf; narrow so that it loads gp little at gain 4
XMG16N gn g16 fn16 vss sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u

* gate of the gain-4 switches
XMIP g4 g16 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ turns 1.6 pF of switch gate around in a few ns
XMIN g4 g16 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input short for detection
XMSH gp sh gn vss sg13_lv_nmos w=90u l=0.13u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u $ 43 ohm at ss_cold with the channel at 0.365 V (40 um gave 97 ohm), so the detection gain stays above 125

* estimated wire loads
Cw1 gp vss 10f
Cw2 gn vss 10f
.ends zifamp_fbnet
