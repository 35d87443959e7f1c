* gain network and calibration short
.subckt zifamp_fbnet vdd vss inp inn gp gn outp outn sh g16

* inputs, one 1 kohm unit
XRIP inp gp vss rppd w=2u l=7.47u $ 1 kohm unit, 2 um wide so contact and width errors stay small
XRIN inn gn vss rppd w=2u l=7.47u

* feedback, four units in series
XRFP1 gp fp1 vss rppd w=2u l=7.47u
XRFP2 fp1 fp2 vss rppd w=2u l=7.47u
XRFP3 fp2 fp3 vss rppd w=2u l=7.47u
XRFP4 fp3 outp vss rppd w=2u l=7.47u
XRFN1 gn fn1 vss rppd w=2u l=7.47u
XRFN2 fn1 fn2 vss rppd w=2u l=7.47u
XRFN3 fn2 fn3 vss rppd w=2u l=7.47u
XRFN4 fn3 outn vss rppd w=2u l=7.47u

* input short for detection
XMSH gp sh gn vss sg13_lv_nmos w=90u l=0.13u ng=18 as=18.6p ad=17.1p ps=107.4u pd=96.84u $ 43 ohm at ss_cold with the channel at 0.365 V (40 um gave 97 ohm), so the detection gain stays above 125

* estimated wire loads
Cw1 gp vss 10f
Cw2 gn vss 10f
.ends zifamp_fbnet
