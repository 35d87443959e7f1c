.subckt zifamp_comp vdd vss clk inp inn q

* input pair and clocked tail
* pair area from the offset budget: sigma(dvt) = 3.9 mV*um / sqrt(16u*0.5u) * sqrt(2) = 1.95 mV of the 3 mV,
* and l=0.5u for its low vth (0.38 V at ss_cold against 0.53 V at 0.13u), so a 0.3 V input still conducts
XM1 da inp tail vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XM2 db inn tail vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* 210 uA/um at vgs=vdd (ss_cold, 0.13u), so 4u sinks about 0.8 mA while the pair integrates
XM0 tail clk vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cross-coupled latch
* sigma(dvt) 3.9 mV*um / sqrt(4u*0.5u) * sqrt(2) = 3.9 mV (nmos) and 2.2 mV (pmos), divided by
* the pair's gain during integration (about 3) to under 1.3 mV at the input
XM3 outa outb da vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4 outb outa db vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM5 outa outb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 outb outa vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* precharge
* 100 uA/um (ss_cold, 0.13u) charges about 40 fF per node in well under 1 ns
XM7 outa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 outb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 da clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 db clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
* each output sees one inverter gate whatever q holds; a nand latch loaded outa and outb by the
* state of q and gave 11 mV of hysteresis. the 1u nmos against the 0.5u pmos puts the threshold
* low, so the common-mode dip of outa and outb before regeneration does not set both sides
XM11 seta outa vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 seta outa vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM13 setb outb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM14 setb outb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* nor set-reset latch, q = nor(setb, qb)
* series pmos at twice the nmos width for a threshold near vdd/2
XM15 q setb pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM16 pa qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM17 q setb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM18 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM19 qb seta pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM20 pb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM21 qb seta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM22 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends zifamp_comp
