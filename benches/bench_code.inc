* static logic inputs: detection short open, comparator idle, trim code from sources
Vsh sh 0 0
Vcclk cclk 0 0
Vchop chop 0 0
Vhalf half 0 0
Vt5 t5 0 0
Vt4 t4 0 0
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vg16 g16 0 0
