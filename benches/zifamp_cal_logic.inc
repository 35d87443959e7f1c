.subckt zifamp_cal_logic vdd vss clk en q highgain track rate1 rate0 sh cclk chop half done g16 t5 t4 t3 t2 t1 t0

* inputs
Aclk [clk] [dclk] adc_in
Aen [en] [den] adc_in
Aq [q] [dq] adc_in
Ahighgain [highgain] [dhighgain] adc_in
Atrack [track] [dtrack] adc_in
Arate1 [rate1] [drate1] adc_in
Arate0 [rate0] [drate0] adc_in
* Equal thresholds leave no unknown band. Verilog counts 0 to x to 1 on clk
* as two rising edges.
.model adc_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* sequencer
Acal [dclk den dq dhighgain dtrack drate1 drate0] [dsh dcclk dchop dhalf ddone dg16 dt5 dt4 dt3 dt2 dt1 dt0] cal_rtl
.model cal_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/zifamp_cal_cosim.vvp"]

* outputs
Adone [ddone] [adone] dac_out
Ag16 [dg16] [ag16] dac_out
Acclk [dcclk] [acclk] dac_out
Achop [dchop] [achop] dac_out
Ahalf [dhalf] [ahalf] dac_out
Ash [dsh] [ash] dac_out
At5 [dt5] [at5] dac_out
At4 [dt4] [at4] dac_out
At3 [dt3] [at3] dac_out
At2 [dt2] [at2] dac_out
At1 [dt1] [at1] dac_out
At0 [dt0] [at0] dac_out
* an unknown bit leaves the bridge at vdd/2, which no check takes for a level
.model dac_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

Xbdone done adone vdd vss sg13g2_buf_2
Xbg16 g16 ag16 vdd vss sg13g2_buf_2
Xbcclk cclk acclk vdd vss sg13g2_buf_2
Xbchop chop achop vdd vss sg13g2_buf_2
Xbhalf half ahalf vdd vss sg13g2_buf_2
Xbsh sh ash vdd vss sg13g2_buf_2
Xbt5 t5 at5 vdd vss sg13g2_buf_2
Xbt4 t4 at4 vdd vss sg13g2_buf_2
Xbt3 t3 at3 vdd vss sg13g2_buf_2
Xbt2 t2 at2 vdd vss sg13g2_buf_2
Xbt1 t1 at1 vdd vss sg13g2_buf_2
Xbt0 t0 at0 vdd vss sg13g2_buf_2

.ends zifamp_cal_logic
