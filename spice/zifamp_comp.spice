.subckt zifamp_comp vdd vss clk chop inp inn q

* chop switches, straight while chop is low, crossed while chop is high
* l=0.5u for its lower nmos vth, which keeps ron at or below 14 kohm over 0.35 to 0.85 V at ss -40 C
* (90 kohm at 0.55 V with l=0.13u). nmos and pmos of equal area so that their channel charge and
* overlap feedthrough cancel, and all eight alike so both inputs see the same
XMSAN sga chopb inp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSAP sga chop inp vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSBN sgb chopb inn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSBP sgb chop inn vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCAN sga chop inn vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCAP sga chopb inn vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCBN sgb chop inp vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCBP sgb chopb inp vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* gate resistors
* the clocked tail kicks both pair gates down by about 0.18 V, and the gates recover through the switches
* while the pair integrates. 1u switches alone left 2.4 mV sigma of offset common to both chop states
* from their ron mismatch (tt), so 20 kohm of rppd sets the recovery instead. the gates still settle a
* swap of 1 V to 100 uV within 14 ns of a chop edge (ss 85 C)
XRGA sga ga vss rppd w=1u l=77.57u
XRGB sgb gb vss rppd w=1u l=77.57u

* chop inverter, minimum devices for about 40 fF of switch gates
XMCIP chopb chop vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCIN chopb chop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input pair and clocked tail
* pair area from the offset budget, 3.9 mV*um / sqrt(24u*1u) * sqrt(2) = 1.1 mV sigma at the input.
* l=1u has the lower vth (0.35 V against 0.53 V at 0.13u, ss -40 C), so the pair still conducts near 0.3 V
XM1 da ga tail vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XM2 db gb tail vss sg13_lv_nmos w=24u l=1u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
* about 200 uA at vgs=vdd (210 uA/um, ss -40 C) decides 1 mV in 2.5 ns there. a stronger tail
* drags outa and outb further down together before they separate
XM0 tail clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled latch
* nmos 3.9 mV*um / sqrt(8u*1u) * sqrt(2) = 1.95 mV, which reaches the input at 0.12 V/V (0.24 mV)
XM3 outa outb da vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM4 outb outa db vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* pmos 2.2 mV*um / sqrt(8u*0.2u) * sqrt(2) = 2.5 mV, which reaches the input at 0.25 V/V (0.6 mV).
* short and wide for fast regeneration, which holds the winning side above 0.5 V at ss -40 C
XM5 outa outb vdd vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XM6 outb outa vdd vdd sg13_lv_pmos w=8u l=0.2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* precharge
* 100 uA/um at vsg=vdd (ss -40 C) charges about 80 fF per node in about 1 ns
XM7 outa clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 outb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 da clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM10 db clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output buffers
* each latch output sees one inverter gate whatever q holds. nand gates driven straight from outa
* and outb loaded them by the state of q and gave 11 mV of hysteresis.
* the 2u/0.5u nmos against a 0.3u pmos puts the threshold at 0.40 V (ss -40 C) to 0.46 V (ff -40 C),
* below the 0.51 V and 0.72 V to which the winning side dips there
XM11 seta outa vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 seta outa vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM13 setb outb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM14 setb outb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nor set-reset latch, q = nor(setb, qb)
* series pmos at four times the nmos width put the threshold at 0.52 to 0.54 vdd
XM15 q setb pa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM16 pa qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM17 q setb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM18 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM19 qb seta pb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM20 pb q vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM21 qb seta vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM22 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* the operating point otherwise lands on the latch's metastable point, with q at about vdd/2 and 2 to
* 68 uA through the nor gates until the first clock
.nodeset v(q)=0

.ends zifamp_comp
