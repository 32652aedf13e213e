.subckt flash_array avdd vss refp refn clk pd clk_dig inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4
+ inn4 inp5 inn5 inp6 inn6 inp7 inn7 inp8 inn8 inp9 inn9 inp10 inn10 inp11 inn11 inp12 inn12 inp13
+ inn13 inp14 inn14 inp15 inn15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12
+ cal13 cal14 cal15 nbr0 nbr1 nbr2 nbr3 nbr4 nbr5 nbr6 nbr7 nbr8 nbr9 nbr10 nbr11 nbr12 nbr13 nbr14
+ nbr15 sign0 mag0_4 mag0_3 mag0_2 mag0_1 mag0_0 sign1 mag1_4 mag1_3 mag1_2 mag1_1 mag1_0 sign2
+ mag2_4 mag2_3 mag2_2 mag2_1 mag2_0 sign3 mag3_4 mag3_3 mag3_2 mag3_1 mag3_0 sign4 mag4_4 mag4_3
+ mag4_2 mag4_1 mag4_0 sign5 mag5_4 mag5_3 mag5_2 mag5_1 mag5_0 sign6 mag6_4 mag6_3 mag6_2 mag6_1
+ mag6_0 sign7 mag7_4 mag7_3 mag7_2 mag7_1 mag7_0 sign8 mag8_4 mag8_3 mag8_2 mag8_1 mag8_0 sign9
+ mag9_4 mag9_3 mag9_2 mag9_1 mag9_0 sign10 mag10_4 mag10_3 mag10_2 mag10_1 mag10_0 sign11 mag11_4
+ mag11_3 mag11_2 mag11_1 mag11_0 sign12 mag12_4 mag12_3 mag12_2 mag12_1 mag12_0 sign13 mag13_4
+ mag13_3 mag13_2 mag13_1 mag13_0 sign14 mag14_4 mag14_3 mag14_2 mag14_1 mag14_0 sign15 mag15_4
+ mag15_3 mag15_2 mag15_1 mag15_0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

xladder avdd vss refp refn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14
+ tap15 ladder
xclkdrv avdd vss clk pd clks clk_dig clkdrv

* slices
xslice0 avdd vss clks inp0 inn0 tap1 tap15 tap1 tap15 cal0 nbr0 sign0 mag0_4 mag0_3 mag0_2 mag0_1 mag0_0 q0
+ slice
xslice1 avdd vss clks inp1 inn1 tap2 tap14 tap1 tap15 cal1 nbr1 sign1 mag1_4 mag1_3 mag1_2 mag1_1 mag1_0 q1
+ slice
xslice2 avdd vss clks inp2 inn2 tap3 tap13 tap2 tap14 cal2 nbr2 sign2 mag2_4 mag2_3 mag2_2 mag2_1 mag2_0 q2
+ slice
xslice3 avdd vss clks inp3 inn3 tap4 tap12 tap3 tap13 cal3 nbr3 sign3 mag3_4 mag3_3 mag3_2 mag3_1 mag3_0 q3
+ slice
xslice4 avdd vss clks inp4 inn4 tap5 tap11 tap4 tap12 cal4 nbr4 sign4 mag4_4 mag4_3 mag4_2 mag4_1 mag4_0 q4
+ slice
xslice5 avdd vss clks inp5 inn5 tap6 tap10 tap5 tap11 cal5 nbr5 sign5 mag5_4 mag5_3 mag5_2 mag5_1 mag5_0 q5
+ slice
xslice6 avdd vss clks inp6 inn6 tap7 tap9 tap6 tap10 cal6 nbr6 sign6 mag6_4 mag6_3 mag6_2 mag6_1 mag6_0 q6
+ slice
xslice7 avdd vss clks inp7 inn7 tap8 tap8 tap7 tap9 cal7 nbr7 sign7 mag7_4 mag7_3 mag7_2 mag7_1 mag7_0 q7
+ slice
xslice8 avdd vss clks inp8 inn8 tap9 tap7 tap8 tap8 cal8 nbr8 sign8 mag8_4 mag8_3 mag8_2 mag8_1 mag8_0 q8
+ slice
xslice9 avdd vss clks inp9 inn9 tap10 tap6 tap9 tap7 cal9 nbr9 sign9 mag9_4 mag9_3 mag9_2 mag9_1 mag9_0 q9
+ slice
xslice10 avdd vss clks inp10 inn10 tap11 tap5 tap10 tap6 cal10 nbr10 sign10 mag10_4 mag10_3 mag10_2 mag10_1
+ mag10_0 q10 slice
xslice11 avdd vss clks inp11 inn11 tap12 tap4 tap11 tap5 cal11 nbr11 sign11 mag11_4 mag11_3 mag11_2 mag11_1
+ mag11_0 q11 slice
xslice12 avdd vss clks inp12 inn12 tap13 tap3 tap12 tap4 cal12 nbr12 sign12 mag12_4 mag12_3 mag12_2 mag12_1
+ mag12_0 q12 slice
xslice13 avdd vss clks inp13 inn13 tap14 tap2 tap13 tap3 cal13 nbr13 sign13 mag13_4 mag13_3 mag13_2 mag13_1
+ mag13_0 q13 slice
xslice14 avdd vss clks inp14 inn14 tap15 tap1 tap14 tap2 cal14 nbr14 sign14 mag14_4 mag14_3 mag14_2 mag14_1
+ mag14_0 q14 slice
xslice15 avdd vss clks inp15 inn15 tap15 tap1 tap15 tap1 cal15 nbr15 sign15 mag15_4 mag15_3 mag15_2 mag15_1
+ mag15_0 q15 slice

* wire estimates: tap lines run the length of the array, clock net fed at its centre
cwire_tap1 tap1 vss 60f
cwire_tap2 tap2 vss 60f
cwire_tap3 tap3 vss 60f
cwire_tap4 tap4 vss 60f
cwire_tap5 tap5 vss 60f
cwire_tap6 tap6 vss 60f
cwire_tap7 tap7 vss 60f
cwire_tap8 tap8 vss 60f
cwire_tap9 tap9 vss 60f
cwire_tap10 tap10 vss 60f
cwire_tap11 tap11 vss 60f
cwire_tap12 tap12 vss 60f
cwire_tap13 tap13 vss 60f
cwire_tap14 tap14 vss 60f
cwire_tap15 tap15 vss 60f
cwire_clks clks vss 80f
.ends flash_array
