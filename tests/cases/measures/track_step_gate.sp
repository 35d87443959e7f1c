made-up waveforms read by the track_step bench
* done at 20.25 us, a 4 mV step at the pins at 45 us, the code at -6 at the end with t0 pulsed in the hold
* window while moving is 1, and vout at vend over the last 10 us

.param moving = 0
.param vend = -4m

Vdd vdd 0 1.2
Vdone done 0 pwl(0 0 20.25u 0 20.26u 1.2)
Vchop chop 0 0
Vinp inp 0 pwl(0 0.25 45u 0.25 45.01u 0.252)
Vinn inn 0 pwl(0 0.25 45u 0.25 45.01u 0.248)
Vcm cm 0 0.6
Vop outp cm pwl(0 0 45u 0 46u 20m 100u 10m 115u {vend / 2} 125u {vend / 2})
Von cm outn pwl(0 0 45u 0 46u 20m 100u 10m 115u {vend / 2} 125u {vend / 2})
Vt5 t5 0 1.2
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 pwl(0 0 60u 0 60.01u 1.2)
Vt1 t1 0 1.2
Vt0 t0 0 pwl(0 0 30u 0 30.01u {1.2 * moving} 38u {1.2 * moving} 38.01u 0 80u 0 80.01u 1.2 90u 1.2 90.01u 0)

* track_step bench analysis and control section
.end
