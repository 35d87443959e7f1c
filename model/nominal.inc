* round figures for the logic bench, near the sizing estimates in spice/zifamp_ota.spice. They are no
* corner of the transistors: the model bench writes each corner's figures from block simulations, and
* r1, c1 and ron differ most
.param zm_gm1 = 1.66m
.param zm_cdg1 = 0.99p
.param zm_r1 = 1.5meg
.param zm_c1 = 0.3p
.param zm_gx = 0.1m
.param zm_vx = 0.42
.param zm_cc = 1.18p
.param zm_ccw = 2.91p
.param zm_rw = 20
.param zm_rz = 300
.param zm_cws = 0.08p
.param zm_cwx = 0.02p
.param zm_cx = 0.09p
.param zm_gm2 = 6.3m
.param zm_cdg2 = 0.82p
.param zm_r2 = 20k
.param zm_cout = 0.5p
.param zm_fcm = 0.3meg
.param zm_vos = 0
.param zm_vn = 6n
.param zm_fcorner = 100k
.param zm_lsb = 0.5m
.param zm_step0 = 1
.param zm_step1 = 2
.param zm_step2 = 4
.param zm_step3 = 8
.param zm_step4 = 16
.param zm_stephalf = 0.5
.param zm_rin = 1k
.param zm_rf = 4k
.param zm_rf16 = 16k
.param zm_ron = 45
.param zm_cnet = 0.06p
.param zm_rnet = 18k
.param zm_cnet16 = 0.17p
.param zm_rnet16 = 5.2k
.param zm_comp_vos = 0
