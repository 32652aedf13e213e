.subckt flash_array avdd vss refp refn clk pd clk_dig inp0 inn0 inp1 inn1 inp2 inn2 inp3 inn3 inp4
+ inn4 inp5 inn5 inp6 inn6 inp7 inn7 inp8 inn8 inp9 inn9 inp10 inn10 inp11 inn11 inp12 inn12 inp13
+ inn13 inp14 inn14 inp15 inn15 cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7 cal8 cal9 cal10 cal11 cal12
+ cal13 cal14 cal15 nbr0 nbr1 nbr2 nbr3 nbr4 nbr5 nbr6 nbr7 nbr8 nbr9 nbr10 nbr11 nbr12 nbr13 nbr14
+ nbr15 up0_b4 up0_b3 up0_b2 up0_b1 up0_b0 down0_b4 down0_b3 down0_b2 down0_b1 down0_b0 up1_b4 up1_b3
+ up1_b2 up1_b1 up1_b0 down1_b4 down1_b3 down1_b2 down1_b1 down1_b0 up2_b4 up2_b3 up2_b2 up2_b1 up2_b0
+ down2_b4 down2_b3 down2_b2 down2_b1 down2_b0 up3_b4 up3_b3 up3_b2 up3_b1 up3_b0 down3_b4 down3_b3
+ down3_b2 down3_b1 down3_b0 up4_b4 up4_b3 up4_b2 up4_b1 up4_b0 down4_b4 down4_b3 down4_b2 down4_b1
+ down4_b0 up5_b4 up5_b3 up5_b2 up5_b1 up5_b0 down5_b4 down5_b3 down5_b2 down5_b1 down5_b0 up6_b4
+ up6_b3 up6_b2 up6_b1 up6_b0 down6_b4 down6_b3 down6_b2 down6_b1 down6_b0 up7_b4 up7_b3 up7_b2 up7_b1
+ up7_b0 down7_b4 down7_b3 down7_b2 down7_b1 down7_b0 up8_b4 up8_b3 up8_b2 up8_b1 up8_b0 down8_b4
+ down8_b3 down8_b2 down8_b1 down8_b0 up9_b4 up9_b3 up9_b2 up9_b1 up9_b0 down9_b4 down9_b3 down9_b2
+ down9_b1 down9_b0 up10_b4 up10_b3 up10_b2 up10_b1 up10_b0 down10_b4 down10_b3 down10_b2 down10_b1
+ down10_b0 up11_b4 up11_b3 up11_b2 up11_b1 up11_b0 down11_b4 down11_b3 down11_b2 down11_b1 down11_b0
+ up12_b4 up12_b3 up12_b2 up12_b1 up12_b0 down12_b4 down12_b3 down12_b2 down12_b1 down12_b0 up13_b4
+ up13_b3 up13_b2 up13_b1 up13_b0 down13_b4 down13_b3 down13_b2 down13_b1 down13_b0 up14_b4 up14_b3
+ up14_b2 up14_b1 up14_b0 down14_b4 down14_b3 down14_b2 down14_b1 down14_b0 up15_b4 up15_b3 up15_b2
+ up15_b1 up15_b0 down15_b4 down15_b3 down15_b2 down15_b1 down15_b0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10
+ q11 q12 q13 q14 q15

xladder avdd vss refp refn pd tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 ladder
xclkdrv avdd vss clk pd clks clk_dig clkdrv

* slices
xslice0 avdd vss clks inp0 inn0 tap1 tap15 tap1 tap15 cal0 nbr0 up0_b4 up0_b3 up0_b2 up0_b1 up0_b0
+ down0_b4 down0_b3 down0_b2 down0_b1 down0_b0 q0 slice
xslice1 avdd vss clks inp1 inn1 tap2 tap14 tap1 tap15 cal1 nbr1 up1_b4 up1_b3 up1_b2 up1_b1 up1_b0
+ down1_b4 down1_b3 down1_b2 down1_b1 down1_b0 q1 slice
xslice2 avdd vss clks inp2 inn2 tap3 tap13 tap2 tap14 cal2 nbr2 up2_b4 up2_b3 up2_b2 up2_b1 up2_b0
+ down2_b4 down2_b3 down2_b2 down2_b1 down2_b0 q2 slice
xslice3 avdd vss clks inp3 inn3 tap4 tap12 tap3 tap13 cal3 nbr3 up3_b4 up3_b3 up3_b2 up3_b1 up3_b0
+ down3_b4 down3_b3 down3_b2 down3_b1 down3_b0 q3 slice
xslice4 avdd vss clks inp4 inn4 tap5 tap11 tap4 tap12 cal4 nbr4 up4_b4 up4_b3 up4_b2 up4_b1 up4_b0
+ down4_b4 down4_b3 down4_b2 down4_b1 down4_b0 q4 slice
xslice5 avdd vss clks inp5 inn5 tap6 tap10 tap5 tap11 cal5 nbr5 up5_b4 up5_b3 up5_b2 up5_b1 up5_b0
+ down5_b4 down5_b3 down5_b2 down5_b1 down5_b0 q5 slice
xslice6 avdd vss clks inp6 inn6 tap7 tap9 tap6 tap10 cal6 nbr6 up6_b4 up6_b3 up6_b2 up6_b1 up6_b0
+ down6_b4 down6_b3 down6_b2 down6_b1 down6_b0 q6 slice
xslice7 avdd vss clks inp7 inn7 tap8 tap8 tap7 tap9 cal7 nbr7 up7_b4 up7_b3 up7_b2 up7_b1 up7_b0
+ down7_b4 down7_b3 down7_b2 down7_b1 down7_b0 q7 slice
xslice8 avdd vss clks inp8 inn8 tap9 tap7 tap8 tap8 cal8 nbr8 up8_b4 up8_b3 up8_b2 up8_b1 up8_b0
+ down8_b4 down8_b3 down8_b2 down8_b1 down8_b0 q8 slice
xslice9 avdd vss clks inp9 inn9 tap10 tap6 tap9 tap7 cal9 nbr9 up9_b4 up9_b3 up9_b2 up9_b1 up9_b0
+ down9_b4 down9_b3 down9_b2 down9_b1 down9_b0 q9 slice
xslice10 avdd vss clks inp10 inn10 tap11 tap5 tap10 tap6 cal10 nbr10 up10_b4 up10_b3 up10_b2 up10_b1
+ up10_b0 down10_b4 down10_b3 down10_b2 down10_b1 down10_b0 q10 slice
xslice11 avdd vss clks inp11 inn11 tap12 tap4 tap11 tap5 cal11 nbr11 up11_b4 up11_b3 up11_b2 up11_b1
+ up11_b0 down11_b4 down11_b3 down11_b2 down11_b1 down11_b0 q11 slice
xslice12 avdd vss clks inp12 inn12 tap13 tap3 tap12 tap4 cal12 nbr12 up12_b4 up12_b3 up12_b2 up12_b1
+ up12_b0 down12_b4 down12_b3 down12_b2 down12_b1 down12_b0 q12 slice
xslice13 avdd vss clks inp13 inn13 tap14 tap2 tap13 tap3 cal13 nbr13 up13_b4 up13_b3 up13_b2 up13_b1
+ up13_b0 down13_b4 down13_b3 down13_b2 down13_b1 down13_b0 q13 slice
xslice14 avdd vss clks inp14 inn14 tap15 tap1 tap14 tap2 cal14 nbr14 up14_b4 up14_b3 up14_b2 up14_b1
+ up14_b0 down14_b4 down14_b3 down14_b2 down14_b1 down14_b0 q14 slice
xslice15 avdd vss clks inp15 inn15 tap15 tap1 tap15 tap1 cal15 nbr15 up15_b4 up15_b3 up15_b2 up15_b1
+ up15_b0 down15_b4 down15_b3 down15_b2 down15_b1 down15_b0 q15 slice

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
