* gain network of known resistors with a 20 ohm input short, 4 kohm at gain 4 and 16 kohm at gain 16,
* each through a 10 ohm gain switch
.subckt zifamp_fbnet vdd vss inp inn gp gn outp outn sh g16
R1 inp gp 1k
R2 inn gn 1k
R3 t4p outp 4k
R4 t4n outn 4k
R5 t16p outp 16k
R6 t16n outn 16k
S4P gp t4p vss g16 low
S4N gn t4n vss g16 low
S16P gp t16p g16 vss high
S16N gn t16n g16 vss high
S1 gp gn sh vss short
.model short sw vt=0.6 vh=0 ron=20 roff=1e12
.model high sw vt=0.6 vh=0 ron=10 roff=1e12
.model low sw vt=-0.6 vh=0 ron=10 roff=1e12
.ends
