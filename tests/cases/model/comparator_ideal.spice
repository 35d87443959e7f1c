* comparator that decides high at the clock's rising edge once inp - inn passes +1.3 mV
* a master tracks while the clock is low and a slave copies it while the clock is high, then 2 ns of rc
* delay it as a latch would
.subckt zifamp_comp vdd vss clk chop inp inn q
Bdecide d vss v = v(inp, inn) > 1.3m ? v(vdd, vss) : 0
Smaster d master clk vss low
Cmaster master vss 1p
Emaster masterbuf vss master vss 1
Sslave masterbuf slave clk vss high
Cslave slave vss 1p
Ebuf qs vss slave vss 1
Rq qs q 1k
Cq q vss 2p
.model low sw vt=0.6 vh=0 ron=1e12 roff=10
.model high sw vt=0.6 vh=0 ron=10 roff=1e12
.ends
