* flash4 quantizer with flash_logic co-simulated through d_cosim

.subckt flash4 avdd dvdd vss refp refn clk pd rst_n cal_en inp inn ptr3 ptr2 ptr1 ptr0 up0_b4 up0_b3
+ up0_b2 up0_b1 up0_b0 down0_b4 down0_b3 down0_b2 down0_b1 down0_b0 up1_b4 up1_b3 up1_b2 up1_b1 up1_b0
+ down1_b4 down1_b3 down1_b2 down1_b1 down1_b0 up2_b4 up2_b3 up2_b2 up2_b1 up2_b0 down2_b4 down2_b3
+ down2_b2 down2_b1 down2_b0 up3_b4 up3_b3 up3_b2 up3_b1 up3_b0 down3_b4 down3_b3 down3_b2 down3_b1
+ down3_b0 up4_b4 up4_b3 up4_b2 up4_b1 up4_b0 down4_b4 down4_b3 down4_b2 down4_b1 down4_b0 up5_b4
+ up5_b3 up5_b2 up5_b1 up5_b0 down5_b4 down5_b3 down5_b2 down5_b1 down5_b0 up6_b4 up6_b3 up6_b2 up6_b1
+ up6_b0 down6_b4 down6_b3 down6_b2 down6_b1 down6_b0 up7_b4 up7_b3 up7_b2 up7_b1 up7_b0 down7_b4
+ down7_b3 down7_b2 down7_b1 down7_b0 up8_b4 up8_b3 up8_b2 up8_b1 up8_b0 down8_b4 down8_b3 down8_b2
+ down8_b1 down8_b0 up9_b4 up9_b3 up9_b2 up9_b1 up9_b0 down9_b4 down9_b3 down9_b2 down9_b1 down9_b0
+ up10_b4 up10_b3 up10_b2 up10_b1 up10_b0 down10_b4 down10_b3 down10_b2 down10_b1 down10_b0 up11_b4
+ up11_b3 up11_b2 up11_b1 up11_b0 down11_b4 down11_b3 down11_b2 down11_b1 down11_b0 up12_b4 up12_b3
+ up12_b2 up12_b1 up12_b0 down12_b4 down12_b3 down12_b2 down12_b1 down12_b0 up13_b4 up13_b3 up13_b2
+ up13_b1 up13_b0 down13_b4 down13_b3 down13_b2 down13_b1 down13_b0 up14_b4 up14_b3 up14_b2 up14_b1
+ up14_b0 down14_b4 down14_b3 down14_b2 down14_b1 down14_b0 up15_b4 up15_b3 up15_b2 up15_b1 up15_b0
+ down15_b4 down15_b3 down15_b2 down15_b1 down15_b0 dout3 dout2 dout1 dout0

xanalog avdd dvdd vss refp refn clk pd inp inn cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10
+ cal11 cal12 cal13 cal14 cal15 nbr0 nbr1 nbr2 nbr3 nbr4 nbr5 nbr6 nbr7 nbr8 nbr9 nbr10 nbr11 nbr12
+ nbr13 nbr14 nbr15 up0_b4 up0_b3 up0_b2 up0_b1 up0_b0 down0_b4 down0_b3 down0_b2 down0_b1 down0_b0
+ up1_b4 up1_b3 up1_b2 up1_b1 up1_b0 down1_b4 down1_b3 down1_b2 down1_b1 down1_b0 up2_b4 up2_b3 up2_b2
+ up2_b1 up2_b0 down2_b4 down2_b3 down2_b2 down2_b1 down2_b0 up3_b4 up3_b3 up3_b2 up3_b1 up3_b0
+ down3_b4 down3_b3 down3_b2 down3_b1 down3_b0 up4_b4 up4_b3 up4_b2 up4_b1 up4_b0 down4_b4 down4_b3
+ down4_b2 down4_b1 down4_b0 up5_b4 up5_b3 up5_b2 up5_b1 up5_b0 down5_b4 down5_b3 down5_b2 down5_b1
+ down5_b0 up6_b4 up6_b3 up6_b2 up6_b1 up6_b0 down6_b4 down6_b3 down6_b2 down6_b1 down6_b0 up7_b4
+ up7_b3 up7_b2 up7_b1 up7_b0 down7_b4 down7_b3 down7_b2 down7_b1 down7_b0 up8_b4 up8_b3 up8_b2 up8_b1
+ up8_b0 down8_b4 down8_b3 down8_b2 down8_b1 down8_b0 up9_b4 up9_b3 up9_b2 up9_b1 up9_b0 down9_b4
+ down9_b3 down9_b2 down9_b1 down9_b0 up10_b4 up10_b3 up10_b2 up10_b1 up10_b0 down10_b4 down10_b3
+ down10_b2 down10_b1 down10_b0 up11_b4 up11_b3 up11_b2 up11_b1 up11_b0 down11_b4 down11_b3 down11_b2
+ down11_b1 down11_b0 up12_b4 up12_b3 up12_b2 up12_b1 up12_b0 down12_b4 down12_b3 down12_b2 down12_b1
+ down12_b0 up13_b4 up13_b3 up13_b2 up13_b1 up13_b0 down13_b4 down13_b3 down13_b2 down13_b1 down13_b0
+ up14_b4 up14_b3 up14_b2 up14_b1 up14_b0 down14_b4 down14_b3 down14_b2 down14_b1 down14_b0 up15_b4
+ up15_b3 up15_b2 up15_b1 up15_b0 down15_b4 down15_b3 down15_b2 down15_b1 down15_b0 qd0 qd1 qd2 qd3
+ qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 clkd flash4_analog

* logic inputs, most significant bit of din first
alogic_in [clkd rst_n pd cal_en ptr3 ptr2 ptr1 ptr0 qd15 qd14 qd13 qd12 qd11 qd10 qd9 qd8 qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0] [logic_clk logic_rst_n logic_pd logic_cal_en logic_ptr3 logic_ptr2 logic_ptr1 logic_ptr0 logic_q15 logic_q14 logic_q13 logic_q12 logic_q11 logic_q10 logic_q9 logic_q8 logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0] logic_in

* flash_logic, most significant bit of dout first
alogic [logic_clk logic_rst_n logic_pd logic_cal_en logic_ptr3 logic_ptr2 logic_ptr1 logic_ptr0 logic_q15 logic_q14 logic_q13 logic_q12 logic_q11 logic_q10 logic_q9 logic_q8 logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0] [logic_dout3 logic_dout2 logic_dout1 logic_dout0 logic_cal15 logic_cal14 logic_cal13 logic_cal12 logic_cal11 logic_cal10 logic_cal9 logic_cal8 logic_cal7 logic_cal6 logic_cal5 logic_cal4 logic_cal3 logic_cal2 logic_cal1 logic_cal0 logic_nbr15 logic_nbr14 logic_nbr13 logic_nbr12 logic_nbr11 logic_nbr10 logic_nbr9 logic_nbr8 logic_nbr7 logic_nbr6 logic_nbr5 logic_nbr4 logic_nbr3 logic_nbr2 logic_nbr1 logic_nbr0] logic_rtl

* logic outputs
alogic_out [logic_dout3 logic_dout2 logic_dout1 logic_dout0 logic_cal15 logic_cal14 logic_cal13 logic_cal12 logic_cal11 logic_cal10 logic_cal9 logic_cal8 logic_cal7 logic_cal6 logic_cal5 logic_cal4 logic_cal3 logic_cal2 logic_cal1 logic_cal0 logic_nbr15 logic_nbr14 logic_nbr13 logic_nbr12 logic_nbr11 logic_nbr10 logic_nbr9 logic_nbr8 logic_nbr7 logic_nbr6 logic_nbr5 logic_nbr4 logic_nbr3 logic_nbr2 logic_nbr1 logic_nbr0] [dout3 dout2 dout1 dout0 cal15 cal14 cal13 cal12 cal11 cal10 cal9 cal8 cal7 cal6 cal5 cal4 cal3 cal2 cal1 cal0 nbr15 nbr14 nbr13 nbr12 nbr11 nbr10 nbr9 nbr8 nbr7 nbr6 nbr5 nbr4 nbr3 nbr2 nbr1 nbr0] logic_out

* the logic sees every input 100 ps after its boundary cell switches, about a wire and a clock tree
.model logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)
.model logic_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/flash_cosim.vvp"] delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)

.ends flash4
