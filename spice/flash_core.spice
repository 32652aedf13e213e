.subckt flash_core avdd vss refp refn clk pd clk_dig inp inn cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7
+ cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 nbr0 nbr1 nbr2 nbr3 nbr4 nbr5 nbr6 nbr7 nbr8 nbr9
+ nbr10 nbr11 nbr12 nbr13 nbr14 nbr15 sign0 mag0_4 mag0_3 mag0_2 mag0_1 mag0_0 sign1 mag1_4 mag1_3
+ mag1_2 mag1_1 mag1_0 sign2 mag2_4 mag2_3 mag2_2 mag2_1 mag2_0 sign3 mag3_4 mag3_3 mag3_2 mag3_1
+ mag3_0 sign4 mag4_4 mag4_3 mag4_2 mag4_1 mag4_0 sign5 mag5_4 mag5_3 mag5_2 mag5_1 mag5_0 sign6
+ mag6_4 mag6_3 mag6_2 mag6_1 mag6_0 sign7 mag7_4 mag7_3 mag7_2 mag7_1 mag7_0 sign8 mag8_4 mag8_3
+ mag8_2 mag8_1 mag8_0 sign9 mag9_4 mag9_3 mag9_2 mag9_1 mag9_0 sign10 mag10_4 mag10_3 mag10_2
+ mag10_1 mag10_0 sign11 mag11_4 mag11_3 mag11_2 mag11_1 mag11_0 sign12 mag12_4 mag12_3 mag12_2
+ mag12_1 mag12_0 sign13 mag13_4 mag13_3 mag13_2 mag13_1 mag13_0 sign14 mag14_4 mag14_3 mag14_2
+ mag14_1 mag14_0 sign15 mag15_4 mag15_3 mag15_2 mag15_1 mag15_0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15

xarray avdd vss refp refn clk pd clk_dig inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn
+ inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn cal0 cal1 cal2 cal3 cal4 cal5 cal6
+ cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 nbr0 nbr1 nbr2 nbr3 nbr4 nbr5 nbr6 nbr7 nbr8
+ nbr9 nbr10 nbr11 nbr12 nbr13 nbr14 nbr15 sign0 mag0_4 mag0_3 mag0_2 mag0_1 mag0_0 sign1 mag1_4
+ mag1_3 mag1_2 mag1_1 mag1_0 sign2 mag2_4 mag2_3 mag2_2 mag2_1 mag2_0 sign3 mag3_4 mag3_3 mag3_2
+ mag3_1 mag3_0 sign4 mag4_4 mag4_3 mag4_2 mag4_1 mag4_0 sign5 mag5_4 mag5_3 mag5_2 mag5_1 mag5_0
+ sign6 mag6_4 mag6_3 mag6_2 mag6_1 mag6_0 sign7 mag7_4 mag7_3 mag7_2 mag7_1 mag7_0 sign8 mag8_4
+ mag8_3 mag8_2 mag8_1 mag8_0 sign9 mag9_4 mag9_3 mag9_2 mag9_1 mag9_0 sign10 mag10_4 mag10_3
+ mag10_2 mag10_1 mag10_0 sign11 mag11_4 mag11_3 mag11_2 mag11_1 mag11_0 sign12 mag12_4 mag12_3
+ mag12_2 mag12_1 mag12_0 sign13 mag13_4 mag13_3 mag13_2 mag13_1 mag13_0 sign14 mag14_4 mag14_3
+ mag14_2 mag14_1 mag14_0 sign15 mag15_4 mag15_3 mag15_2 mag15_1 mag15_0 q0 q1 q2 q3 q4 q5 q6 q7 q8
+ q9 q10 q11 q12 q13 q14 q15 flash_array

* wire estimates: input bus along the 16 slices
cwire_inp inp vss 80f
cwire_inn inn vss 80f
.ends flash_core
