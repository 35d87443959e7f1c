* ideal stand-ins for the kit's resistor and capacitor, of known value whatever their size
.subckt rppd 1 2 bn w=1u l=1u b=0 ps=0
R1 1 2 2k
.ends
.subckt cap_cmim plus minus w=1u l=1u
C1 plus minus 3p
.ends
.param vdd=1.2
.param vicm=0.25
