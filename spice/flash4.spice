* flash4 quantizer with flash_logic co-simulated through d_cosim

.subckt flash4 avdd dvdd vss refp refn clk pd rst_n cal_en inp inn ptr3 ptr2 ptr1 ptr0
+ sign0 mag0_4 mag0_3 mag0_2 mag0_1 mag0_0
+ sign1 mag1_4 mag1_3 mag1_2 mag1_1 mag1_0
+ sign2 mag2_4 mag2_3 mag2_2 mag2_1 mag2_0
+ sign3 mag3_4 mag3_3 mag3_2 mag3_1 mag3_0
+ sign4 mag4_4 mag4_3 mag4_2 mag4_1 mag4_0
+ sign5 mag5_4 mag5_3 mag5_2 mag5_1 mag5_0
+ sign6 mag6_4 mag6_3 mag6_2 mag6_1 mag6_0
+ sign7 mag7_4 mag7_3 mag7_2 mag7_1 mag7_0
+ sign8 mag8_4 mag8_3 mag8_2 mag8_1 mag8_0
+ sign9 mag9_4 mag9_3 mag9_2 mag9_1 mag9_0
+ sign10 mag10_4 mag10_3 mag10_2 mag10_1 mag10_0
+ sign11 mag11_4 mag11_3 mag11_2 mag11_1 mag11_0
+ sign12 mag12_4 mag12_3 mag12_2 mag12_1 mag12_0
+ sign13 mag13_4 mag13_3 mag13_2 mag13_1 mag13_0
+ sign14 mag14_4 mag14_3 mag14_2 mag14_1 mag14_0
+ sign15 mag15_4 mag15_3 mag15_2 mag15_1 mag15_0
+ dout3 dout2 dout1 dout0

xanalog avdd dvdd vss refp refn clk pd inp inn
+ cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15
+ nbr0 nbr1 nbr2 nbr3 nbr4 nbr5 nbr6 nbr7 nbr8 nbr9 nbr10 nbr11 nbr12 nbr13 nbr14 nbr15
+ sign0 mag0_4 mag0_3 mag0_2 mag0_1 mag0_0
+ sign1 mag1_4 mag1_3 mag1_2 mag1_1 mag1_0
+ sign2 mag2_4 mag2_3 mag2_2 mag2_1 mag2_0
+ sign3 mag3_4 mag3_3 mag3_2 mag3_1 mag3_0
+ sign4 mag4_4 mag4_3 mag4_2 mag4_1 mag4_0
+ sign5 mag5_4 mag5_3 mag5_2 mag5_1 mag5_0
+ sign6 mag6_4 mag6_3 mag6_2 mag6_1 mag6_0
+ sign7 mag7_4 mag7_3 mag7_2 mag7_1 mag7_0
+ sign8 mag8_4 mag8_3 mag8_2 mag8_1 mag8_0
+ sign9 mag9_4 mag9_3 mag9_2 mag9_1 mag9_0
+ sign10 mag10_4 mag10_3 mag10_2 mag10_1 mag10_0
+ sign11 mag11_4 mag11_3 mag11_2 mag11_1 mag11_0
+ sign12 mag12_4 mag12_3 mag12_2 mag12_1 mag12_0
+ sign13 mag13_4 mag13_3 mag13_2 mag13_1 mag13_0
+ sign14 mag14_4 mag14_3 mag14_2 mag14_1 mag14_0
+ sign15 mag15_4 mag15_3 mag15_2 mag15_1 mag15_0
+ qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 clkd
+ flash4_analog

* logic inputs, most significant bit of din first
alogic_in [clkd rst_n pd cal_en ptr3 ptr2 ptr1 ptr0 qd15 qd14 qd13 qd12 qd11 qd10 qd9 qd8
+ qd7 qd6 qd5 qd4 qd3 qd2 qd1 qd0]
+ [logic_clk logic_rst_n logic_pd logic_cal_en logic_ptr3 logic_ptr2 logic_ptr1 logic_ptr0
+ logic_q15 logic_q14 logic_q13 logic_q12 logic_q11 logic_q10 logic_q9 logic_q8 logic_q7
+ logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0] logic_in

* flash_logic, most significant bit of dout first
alogic [logic_clk logic_rst_n logic_pd logic_cal_en logic_ptr3 logic_ptr2 logic_ptr1
+ logic_ptr0 logic_q15 logic_q14 logic_q13 logic_q12 logic_q11 logic_q10 logic_q9 logic_q8
+ logic_q7 logic_q6 logic_q5 logic_q4 logic_q3 logic_q2 logic_q1 logic_q0]
+ [logic_dout3 logic_dout2 logic_dout1 logic_dout0 logic_cal15 logic_cal14 logic_cal13
+ logic_cal12 logic_cal11 logic_cal10 logic_cal9 logic_cal8 logic_cal7 logic_cal6
+ logic_cal5 logic_cal4 logic_cal3 logic_cal2 logic_cal1 logic_cal0 logic_nbr15 logic_nbr14
+ logic_nbr13 logic_nbr12 logic_nbr11 logic_nbr10 logic_nbr9 logic_nbr8 logic_nbr7
+ logic_nbr6 logic_nbr5 logic_nbr4 logic_nbr3 logic_nbr2 logic_nbr1 logic_nbr0] logic_rtl

* logic outputs
alogic_out [logic_dout3 logic_dout2 logic_dout1 logic_dout0 logic_cal15 logic_cal14
+ logic_cal13 logic_cal12 logic_cal11 logic_cal10 logic_cal9 logic_cal8 logic_cal7
+ logic_cal6 logic_cal5 logic_cal4 logic_cal3 logic_cal2 logic_cal1 logic_cal0 logic_nbr15
+ logic_nbr14 logic_nbr13 logic_nbr12 logic_nbr11 logic_nbr10 logic_nbr9 logic_nbr8
+ logic_nbr7 logic_nbr6 logic_nbr5 logic_nbr4 logic_nbr3 logic_nbr2 logic_nbr1 logic_nbr0]
+ [dout3 dout2 dout1 dout0 cal15 cal14 cal13 cal12 cal11 cal10 cal9 cal8 cal7 cal6 cal5
+ cal4 cal3 cal2 cal1 cal0 nbr15 nbr14 nbr13 nbr12 nbr11 nbr10 nbr9 nbr8 nbr7 nbr6 nbr5
+ nbr4 nbr3 nbr2 nbr1 nbr0] logic_out

* the logic sees every input 100 ps after its boundary cell switches, about a wire and a clock tree
.model logic_in adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)
.model logic_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/flash_cosim.vvp"] delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=100p t_fall=100p)

.ends flash4
