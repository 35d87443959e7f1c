highgain bench control on made-up waveforms with known steps

* g16 rises at 20.75 us, falls at 26.25 us and rises again at 31.25 us
Vdd vdd 0 1.2
Rdd vdd 0 1k
Vref vcmref 0 0.6
Vdone done 0 pwl(0 0 20.5u 0 20.501u 1.2)
Vg16 g16 0 pwl(0 0 20.75u 0 20.751u 1.2 26.25u 1.2 26.251u 0 31.25u 0 31.251u 1.2)

* 22.5 mVpp in, 16 times that out at gain 16 and 4 times at gain 4
Bip inp 0 v = 0.25 + 5.625m * sin(2 * pi * 1meg * (time - 21u)) * (time > 21u)
Bin inn 0 v = 0.25 - 5.625m * sin(2 * pi * 1meg * (time - 21u)) * (time > 21u)
Bamp amp 0 v = (time < 26.25u) || (time > 31.25u) ? 16 : 4
* outp carries 9 mV for 0.6 us after the fall, outn for 1.3 us after the rise
Bop outp 0 v = 0.6 - v(amp) * 5.625m * sin(2 * pi * 1meg * (time - 21u)) * (time > 21u) + 9m * (time > 26.25u) * (time < 26.85u)
Bon outn 0 v = 0.6 + v(amp) * 5.625m * sin(2 * pi * 1meg * (time - 21u)) * (time > 21u) + 9m * (time > 31.25u) * (time < 32.55u)

* highgain bench analysis and control section
.end
