* a gain network of known resistors with a capacitor on each string's far end: 0.5 pF beyond the 16 kohm string,
* switched in at gain 4 only, and 1 pF beyond the 4 kohm string, switched in at gain 16 only. The switches are
* 10 ohm conductances, because ngspice's sw holds no state in ac
.subckt zifamp_fbnet vdd vss inp inn gp gn outp outn sh g16
R1 inp gp 1k
R2 inn gn 1k
R3 t4p outp 4k
R4 t4n outn 4k
R5 t16p outp 16k
R6 t16n outn 16k
B4P gp t4p i = v(gp, t4p) * (v(g16) < 0.6 ? 0.1 : 1e-12)
B4N gn t4n i = v(gn, t4n) * (v(g16) < 0.6 ? 0.1 : 1e-12)
B16P gp t16p i = v(gp, t16p) * (v(g16) > 0.6 ? 0.1 : 1e-12)
B16N gn t16n i = v(gn, t16n) * (v(g16) > 0.6 ? 0.1 : 1e-12)
C16P c16p 0 0.5p
C16N c16n 0 0.5p
BC16P t16p c16p i = v(t16p, c16p) * (v(g16) < 0.6 ? 0.1 : 1e-12)
BC16N t16n c16n i = v(t16n, c16n) * (v(g16) < 0.6 ? 0.1 : 1e-12)
C4P c4p 0 1p
C4N c4n 0 1p
BC4P t4p c4p i = v(t4p, c4p) * (v(g16) > 0.6 ? 0.1 : 1e-12)
BC4N t4n c4n i = v(t4n, c4n) * (v(g16) > 0.6 ? 0.1 : 1e-12)
.ends
