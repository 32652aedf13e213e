v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=avdd}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vss}
C {iopin.sym} -300 60 0 0 {name=p2 lab=refp}
C {iopin.sym} -300 90 0 0 {name=p3 lab=refn}
C {ipin.sym} -300 120 0 0 {name=p4 lab=pd}
C {opin.sym} -300 150 0 0 {name=p5 lab=tap1}
C {opin.sym} -300 180 0 0 {name=p6 lab=tap2}
C {opin.sym} -300 210 0 0 {name=p7 lab=tap3}
C {opin.sym} -300 240 0 0 {name=p8 lab=tap4}
C {opin.sym} -300 270 0 0 {name=p9 lab=tap5}
C {opin.sym} -300 300 0 0 {name=p10 lab=tap6}
C {opin.sym} -300 330 0 0 {name=p11 lab=tap7}
C {opin.sym} -300 360 0 0 {name=p12 lab=tap8}
C {opin.sym} -300 390 0 0 {name=p13 lab=tap9}
C {opin.sym} -300 420 0 0 {name=p14 lab=tap10}
C {opin.sym} -300 450 0 0 {name=p15 lab=tap11}
C {opin.sym} -300 480 0 0 {name=p16 lab=tap12}
C {opin.sym} -300 510 0 0 {name=p17 lab=tap13}
C {opin.sym} -300 540 0 0 {name=p18 lab=tap14}
C {opin.sym} -300 570 0 0 {name=p19 lab=tap15}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MSW L=0.35 W=800 nf=80 mult=1 ad=116 as=118.9 pd=823.2 ps=843.8 nrd=0.0003625 nrs=0.0003625 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=refp}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=pdgate}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=avdd}
T {lvt, 800 um: under 10 ohm at ss_cold, where Vgs is only -1.2 V} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 30 0 0 {name=l6 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=avdd}
T {hvt, minimum: pfet_01v8 leaks 57 nA/um at ff_hot} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {minimum, static in power-down} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=MBP2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 620 30 0 0 {name=l14 sig_type=std_logic lab=pdgate}
C {lab_pin.sym} 580 0 0 0 {name=l15 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=avdd}
T {hvt: opens the 2 pF switch gate within 7 ns} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MBN2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=pdgate}
C {lab_pin.sym} 820 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {closes the switch within 2.5 ns of release} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 0 0 0 {name=R0 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l21 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1000 30 0 0 {name=l22 sig_type=std_logic lab=refn}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=vss}
T {2.85 um wide, 3.15 um long: about 500 ohm, 0.7 % mismatch sigma} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 0 0 0 {name=R1 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l24 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1200 30 0 0 {name=l25 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 0 0 0 {name=R2 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=l27 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1400 30 0 0 {name=l28 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 160 0 0 {name=R3 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 130 0 0 {name=l30 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 190 0 0 {name=l31 sig_type=std_logic lab=tap3}
C {lab_pin.sym} -20 160 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 160 0 0 {name=R4 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 130 0 0 {name=l33 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 200 190 0 0 {name=l34 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 180 160 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 160 0 0 {name=R5 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 130 0 0 {name=l36 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 400 190 0 0 {name=l37 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 380 160 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 160 0 0 {name=R6 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 130 0 0 {name=l39 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 600 190 0 0 {name=l40 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 580 160 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 160 0 0 {name=R7 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 130 0 0 {name=l42 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 800 190 0 0 {name=l43 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 780 160 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 160 0 0 {name=R8 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 130 0 0 {name=l45 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 1000 190 0 0 {name=l46 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 980 160 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 160 0 0 {name=R9 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 130 0 0 {name=l48 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 1200 190 0 0 {name=l49 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 1180 160 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 160 0 0 {name=R10 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 130 0 0 {name=l51 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 1400 190 0 0 {name=l52 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 1380 160 0 0 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 320 0 0 {name=R11 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l54 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 0 350 0 0 {name=l55 sig_type=std_logic lab=tap11}
C {lab_pin.sym} -20 320 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 320 0 0 {name=R12 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 290 0 0 {name=l57 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 200 350 0 0 {name=l58 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 180 320 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 320 0 0 {name=R13 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 290 0 0 {name=l60 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 400 350 0 0 {name=l61 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 380 320 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 320 0 0 {name=R14 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 290 0 0 {name=l63 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 600 350 0 0 {name=l64 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 580 320 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 320 0 0 {name=R15 L=3.15 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 290 0 0 {name=l66 sig_type=std_logic lab=top}
C {lab_pin.sym} 800 350 0 0 {name=l67 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 780 320 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 320 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 290 0 0 {name=l69 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1000 350 0 0 {name=l70 sig_type=std_logic lab=vss}
T {22 um square: about 1 pF, holds the tap against kickback} 1040 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 290 0 0 {name=l71 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1200 350 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 320 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 290 0 0 {name=l73 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1400 350 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 480 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 450 0 0 {name=l75 sig_type=std_logic lab=tap4}
C {lab_pin.sym} 0 510 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=C5 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l77 sig_type=std_logic lab=tap5}
C {lab_pin.sym} 200 510 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 480 0 0 {name=C6 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 450 0 0 {name=l79 sig_type=std_logic lab=tap6}
C {lab_pin.sym} 400 510 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 480 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 450 0 0 {name=l81 sig_type=std_logic lab=tap7}
C {lab_pin.sym} 600 510 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 480 0 0 {name=C8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 450 0 0 {name=l83 sig_type=std_logic lab=tap8}
C {lab_pin.sym} 800 510 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 480 0 0 {name=C9 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l85 sig_type=std_logic lab=tap9}
C {lab_pin.sym} 1000 510 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=C10 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 450 0 0 {name=l87 sig_type=std_logic lab=tap10}
C {lab_pin.sym} 1200 510 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 480 0 0 {name=C11 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 450 0 0 {name=l89 sig_type=std_logic lab=tap11}
C {lab_pin.sym} 1400 510 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=C12 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 610 0 0 {name=l91 sig_type=std_logic lab=tap12}
C {lab_pin.sym} 0 670 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 640 0 0 {name=C13 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 610 0 0 {name=l93 sig_type=std_logic lab=tap13}
C {lab_pin.sym} 200 670 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 640 0 0 {name=C14 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 610 0 0 {name=l95 sig_type=std_logic lab=tap14}
C {lab_pin.sym} 400 670 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 640 0 0 {name=C15 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 610 0 0 {name=l97 sig_type=std_logic lab=tap15}
C {lab_pin.sym} 600 670 0 0 {name=l98 sig_type=std_logic lab=vss}
