* zifamp behavioural model on the same pins as zifamp, for the verilog-a modules in model/zifamp.va
* every figure comes from .param zm_* lines that the deck supplies: the model bench writes them from block
* simulations at each corner, and model/nominal.inc holds round values for the logic bench
* en and ibias are not modelled: the model is always biased. g16 switches the ota's split miller capacitor
* and the network's feedback string

* input noise of the ota and of the comparator, as voltages that a deck may drive (seeded pwl in the
* population); left undriven they read 0 V
.global zm_ota_noise zm_comp_noise

.subckt zifamp_model vdd vss en ibias vcmref inp inn outp outn sh cclk half t5 t4 t3 t2 t1 t0 q g16 chop
Eota_noise gpa gp zm_ota_noise 0 1
Nota vdd vss gpa gn outp outn vcmref half t5 t4 t3 t2 t1 t0 g16 zifamp_ota_m
Nfb vdd vss inp inn gp gn outp outn sh g16 zifamp_fbnet_m
Ecomp_noise outpc outp zm_comp_noise 0 1
Ncomp vdd vss cclk chop outpc outn q zifamp_comp_m
Rota_noise zm_ota_noise 0 1g noisy=0
Rcomp_noise zm_comp_noise 0 1g noisy=0
.ends zifamp_model

.model zifamp_ota_m zifamp_ota_va gm1={zm_gm1} cdg1={zm_cdg1} r1={zm_r1} c1={zm_c1} gx={zm_gx} vx={zm_vx}
+ cc={zm_cc} ccw={zm_ccw} rw={zm_rw} rz={zm_rz} cws={zm_cws} cwx={zm_cwx} cx={zm_cx} gm2={zm_gm2} cdg2={zm_cdg2} r2={zm_r2} cout={zm_cout} fcm={zm_fcm}
+ vos={zm_vos} vn={zm_vn} fcorner={zm_fcorner}
+ lsb={zm_lsb} step0={zm_step0} step1={zm_step1} step2={zm_step2} step3={zm_step3} step4={zm_step4}
+ stephalf={zm_stephalf}
.model zifamp_fbnet_m zifamp_fbnet_va rin={zm_rin} rf={zm_rf} rf16={zm_rf16} ron={zm_ron}
+ cnet={zm_cnet} rnet={zm_rnet} cnet16={zm_cnet16} rnet16={zm_rnet16}
.model zifamp_comp_m zifamp_comp_va vos={zm_comp_vos}
