.subckt flash_core avdd vss refp refn clk pd clk_dig inp inn cal0 cal1 cal2 cal3 cal4 cal5 cal6 cal7
+ cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 nbr0 nbr1 nbr2 nbr3 nbr4 nbr5 nbr6 nbr7 nbr8 nbr9
+ nbr10 nbr11 nbr12 nbr13 nbr14 nbr15 up0_b4 up0_b3 up0_b2 up0_b1 up0_b0 down0_b4 down0_b3 down0_b2
+ down0_b1 down0_b0 up1_b4 up1_b3 up1_b2 up1_b1 up1_b0 down1_b4 down1_b3 down1_b2 down1_b1 down1_b0
+ up2_b4 up2_b3 up2_b2 up2_b1 up2_b0 down2_b4 down2_b3 down2_b2 down2_b1 down2_b0 up3_b4 up3_b3 up3_b2
+ up3_b1 up3_b0 down3_b4 down3_b3 down3_b2 down3_b1 down3_b0 up4_b4 up4_b3 up4_b2 up4_b1 up4_b0
+ down4_b4 down4_b3 down4_b2 down4_b1 down4_b0 up5_b4 up5_b3 up5_b2 up5_b1 up5_b0 down5_b4 down5_b3
+ down5_b2 down5_b1 down5_b0 up6_b4 up6_b3 up6_b2 up6_b1 up6_b0 down6_b4 down6_b3 down6_b2 down6_b1
+ down6_b0 up7_b4 up7_b3 up7_b2 up7_b1 up7_b0 down7_b4 down7_b3 down7_b2 down7_b1 down7_b0 up8_b4
+ up8_b3 up8_b2 up8_b1 up8_b0 down8_b4 down8_b3 down8_b2 down8_b1 down8_b0 up9_b4 up9_b3 up9_b2 up9_b1
+ up9_b0 down9_b4 down9_b3 down9_b2 down9_b1 down9_b0 up10_b4 up10_b3 up10_b2 up10_b1 up10_b0
+ down10_b4 down10_b3 down10_b2 down10_b1 down10_b0 up11_b4 up11_b3 up11_b2 up11_b1 up11_b0 down11_b4
+ down11_b3 down11_b2 down11_b1 down11_b0 up12_b4 up12_b3 up12_b2 up12_b1 up12_b0 down12_b4 down12_b3
+ down12_b2 down12_b1 down12_b0 up13_b4 up13_b3 up13_b2 up13_b1 up13_b0 down13_b4 down13_b3 down13_b2
+ down13_b1 down13_b0 up14_b4 up14_b3 up14_b2 up14_b1 up14_b0 down14_b4 down14_b3 down14_b2 down14_b1
+ down14_b0 up15_b4 up15_b3 up15_b2 up15_b1 up15_b0 down15_b4 down15_b3 down15_b2 down15_b1 down15_b0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

xarray avdd vss refp refn clk pd clk_dig inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp
+ inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn inp inn cal0 cal1 cal2 cal3 cal4 cal5
+ cal6 cal7 cal8 cal9 cal10 cal11 cal12 cal13 cal14 cal15 nbr0 nbr1 nbr2 nbr3 nbr4 nbr5 nbr6 nbr7 nbr8
+ nbr9 nbr10 nbr11 nbr12 nbr13 nbr14 nbr15 up0_b4 up0_b3 up0_b2 up0_b1 up0_b0 down0_b4 down0_b3
+ down0_b2 down0_b1 down0_b0 up1_b4 up1_b3 up1_b2 up1_b1 up1_b0 down1_b4 down1_b3 down1_b2 down1_b1
+ down1_b0 up2_b4 up2_b3 up2_b2 up2_b1 up2_b0 down2_b4 down2_b3 down2_b2 down2_b1 down2_b0 up3_b4
+ up3_b3 up3_b2 up3_b1 up3_b0 down3_b4 down3_b3 down3_b2 down3_b1 down3_b0 up4_b4 up4_b3 up4_b2 up4_b1
+ up4_b0 down4_b4 down4_b3 down4_b2 down4_b1 down4_b0 up5_b4 up5_b3 up5_b2 up5_b1 up5_b0 down5_b4
+ down5_b3 down5_b2 down5_b1 down5_b0 up6_b4 up6_b3 up6_b2 up6_b1 up6_b0 down6_b4 down6_b3 down6_b2
+ down6_b1 down6_b0 up7_b4 up7_b3 up7_b2 up7_b1 up7_b0 down7_b4 down7_b3 down7_b2 down7_b1 down7_b0
+ up8_b4 up8_b3 up8_b2 up8_b1 up8_b0 down8_b4 down8_b3 down8_b2 down8_b1 down8_b0 up9_b4 up9_b3 up9_b2
+ up9_b1 up9_b0 down9_b4 down9_b3 down9_b2 down9_b1 down9_b0 up10_b4 up10_b3 up10_b2 up10_b1 up10_b0
+ down10_b4 down10_b3 down10_b2 down10_b1 down10_b0 up11_b4 up11_b3 up11_b2 up11_b1 up11_b0 down11_b4
+ down11_b3 down11_b2 down11_b1 down11_b0 up12_b4 up12_b3 up12_b2 up12_b1 up12_b0 down12_b4 down12_b3
+ down12_b2 down12_b1 down12_b0 up13_b4 up13_b3 up13_b2 up13_b1 up13_b0 down13_b4 down13_b3 down13_b2
+ down13_b1 down13_b0 up14_b4 up14_b3 up14_b2 up14_b1 up14_b0 down14_b4 down14_b3 down14_b2 down14_b1
+ down14_b0 up15_b4 up15_b3 up15_b2 up15_b1 up15_b0 down15_b4 down15_b3 down15_b2 down15_b1 down15_b0
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 flash_array

* wire estimates: input bus along the 16 slices
cwire_inp inp vss 80f
cwire_inn inn vss 80f
.ends flash_core
