* gain network of known resistors with a 20 ohm input short
.subckt zifamp_fbnet vdd vss inp inn gp gn outp outn sh g16
R1 inp gp 1k
R2 inn gn 1k
R3 gp outp 4k
R4 gn outn 4k
S1 gp gn sh vss short
.model short sw vt=0.6 vh=0 ron=20 roff=1e12
.ends
