fully differential loop of ideal parts with its own common-mode loop, probed as in the stability bench

* differential path, A0 = 100 with g16 low and 300 with g16 at 1.2 V, poles at 100 kHz (R1 C1) and 10 MHz
* (CL against Ro || RL = 500 ohm)
Vdd vdd 0 1.2
Vg16 g16 0 0
B1 0 n1 i = 20m * v(outpl, outnl) * (1 + 2 * v(g16) / 1.2)
R1 n1 0 10k
C1 n1 0 159.15494p

* common-mode path, A0 = 300 (5 mS from each side into 100 kohm, times 0.6, halved by Ro and RL),
* poles at 10 kHz (R2 C2) and the same 10 MHz
Gcp 0 m1 outpl 0 5m
Gcn 0 m1 outnl 0 5m
R2 m1 0 100k
C2 m1 0 159.15494p

* each output adds both paths, the common-mode one in series
Ep ep xp n1 0 -0.5
En en xn n1 0 0.5
Ecp xp 0 m1 0 -0.6
Ecn xn 0 m1 0 -0.6
Rop ep outp 1k
Ron en outn 1k
RLp outpl 0 1k
RLn outnl 0 1k
CLp outpl 0 31.830989p
CLn outnl 0 31.830989p

* probes with the bench's names
Vdp outpl outp dc 0 ac 0
Vdn outnl outn dc 0 ac 0
Idp 0 outpl dc 0 ac 0
Idn 0 outnl dc 0 ac 0

* stability bench control section
.end
