differential 1 MHz tone with a third harmonic at -40 dBc, amplitude from amp, read by the hd3 bench

.param amp = 1

* each side carries a quarter of amp in peak, so the difference is amp peak to peak
Vcm cm 0 0.6
Vp1 p1 cm sin(0 {amp / 4} 1meg)
Vp3 outp p1 sin(0 {amp / 400} 3meg)
Vn1 n1 cm sin(0 {-amp / 4} 1meg)
Vn3 outn n1 sin(0 {-amp / 400} 3meg)
Rp outp 0 1k
Rn outn 0 1k

* hd3 bench analysis and control section
.end
