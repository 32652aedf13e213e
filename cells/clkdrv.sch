v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p0 lab=avdd}
C {iopin.sym} -300 30 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 60 0 0 {name=p2 lab=clk}
C {ipin.sym} -300 90 0 0 {name=p3 lab=pd}
C {opin.sym} -300 120 0 0 {name=p4 lab=clks}
C {opin.sym} -300 150 0 0 {name=p5 lab=clk_dig}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNM1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=master_a}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {minimum: pd timing is relaxed} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNM2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=master_x}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=master_a}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {minimum: small load on the clk pin} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MPM1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 420 30 0 0 {name=l10 sig_type=std_logic lab=master_x}
C {lab_pin.sym} 380 0 0 0 {name=l11 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=avdd}
T {minimum} 440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNM3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=master_x}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {minimum} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNM4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=pd_master}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=master_b}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {minimum} 840 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=MPM2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1020 30 0 0 {name=l22 sig_type=std_logic lab=pd_master}
C {lab_pin.sym} 980 0 0 0 {name=l23 sig_type=std_logic lab=master_x}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=avdd}
T {minimum} 1040 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=MPS1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 30 0 0 {name=l26 sig_type=std_logic lab=slave_a}
C {lab_pin.sym} 1180 0 0 0 {name=l27 sig_type=std_logic lab=pd_master}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=avdd}
T {minimum stack} 1240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=MPS2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=slave_a}
C {lab_pin.sym} 1420 30 0 0 {name=l30 sig_type=std_logic lab=slave_x}
C {lab_pin.sym} 1380 0 0 0 {name=l31 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=avdd}
T {minimum: small load on the clk pin} 1440 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNS1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l33 sig_type=std_logic lab=slave_x}
C {lab_pin.sym} -20 160 0 0 {name=l34 sig_type=std_logic lab=pd_master}
C {lab_pin.sym} 20 190 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l36 sig_type=std_logic lab=vss}
T {minimum} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 160 0 0 {name=MPS3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 220 130 0 0 {name=l37 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 220 190 0 0 {name=l38 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 180 160 0 0 {name=l39 sig_type=std_logic lab=slave_x}
C {lab_pin.sym} 220 160 0 0 {name=l40 sig_type=std_logic lab=avdd}
T {minimum stack} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 160 0 0 {name=MPS4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 130 0 0 {name=l41 sig_type=std_logic lab=slave_b}
C {lab_pin.sym} 420 190 0 0 {name=l42 sig_type=std_logic lab=pd_sync}
C {lab_pin.sym} 380 160 0 0 {name=l43 sig_type=std_logic lab=clk}
C {lab_pin.sym} 420 160 0 0 {name=l44 sig_type=std_logic lab=avdd}
T {minimum stack} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MNS2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=pd_sync}
C {lab_pin.sym} 580 160 0 0 {name=l46 sig_type=std_logic lab=slave_x}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=vss}
T {minimum} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 160 0 0 {name=MPEN L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 130 0 0 {name=l49 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 190 0 0 {name=l50 sig_type=std_logic lab=clk_enable}
C {lab_pin.sym} 780 160 0 0 {name=l51 sig_type=std_logic lab=pd_sync}
C {lab_pin.sym} 820 160 0 0 {name=l52 sig_type=std_logic lab=avdd}
T {long: enable changes only after the gate has seen clk low} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=MNEN L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 130 0 0 {name=l53 sig_type=std_logic lab=clk_enable}
C {lab_pin.sym} 1020 190 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 160 0 0 {name=l55 sig_type=std_logic lab=pd_sync}
C {lab_pin.sym} 1020 160 0 0 {name=l56 sig_type=std_logic lab=vss}
T {long, as MPEN} 1040 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 160 0 0 {name=MPG1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 130 0 0 {name=l57 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 190 0 0 {name=l58 sig_type=std_logic lab=clkg_b}
C {lab_pin.sym} 1180 160 0 0 {name=l59 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 160 0 0 {name=l60 sig_type=std_logic lab=avdd}
T {drives D1 at a fanout of 5} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 160 0 0 {name=MPG2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1420 130 0 0 {name=l61 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1420 190 0 0 {name=l62 sig_type=std_logic lab=clkg_b}
C {lab_pin.sym} 1380 160 0 0 {name=l63 sig_type=std_logic lab=clk_enable}
C {lab_pin.sym} 1420 160 0 0 {name=l64 sig_type=std_logic lab=avdd}
T {matches MPG1} 1440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNG1 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l65 sig_type=std_logic lab=clkg_b}
C {lab_pin.sym} -20 320 0 0 {name=l66 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 350 0 0 {name=l67 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 20 320 0 0 {name=l68 sig_type=std_logic lab=vss}
T {stacked, so as wide as the PMOS} 40 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 320 0 0 {name=MNG2 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 290 0 0 {name=l69 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 180 320 0 0 {name=l70 sig_type=std_logic lab=clk_enable}
C {lab_pin.sym} 220 350 0 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 320 0 0 {name=l72 sig_type=std_logic lab=vss}
T {stacked, so as wide as the PMOS} 240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 320 0 0 {name=MPD1 L=0.15 W=16 nf=2 mult=1 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 420 290 0 0 {name=l73 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 420 350 0 0 {name=l74 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 380 320 0 0 {name=l75 sig_type=std_logic lab=clkg_b}
C {lab_pin.sym} 420 320 0 0 {name=l76 sig_type=std_logic lab=avdd}
T {taper of 8 into D2 and D4} 440 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=MND1 L=0.15 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 290 0 0 {name=l77 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 580 320 0 0 {name=l78 sig_type=std_logic lab=clkg_b}
C {lab_pin.sym} 620 350 0 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 320 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 320 0 0 {name=MPD2 L=0.15 W=112 nf=8 mult=1 ad=16.24 as=20.3 pd=114.3 ps=142.9 nrd=0.002589 nrs=0.002589 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 820 290 0 0 {name=l81 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 820 350 0 0 {name=l82 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 780 320 0 0 {name=l83 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 820 320 0 0 {name=l84 sig_type=std_logic lab=avdd}
T {taper of 5 into the last stage} 840 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 320 0 0 {name=MND2 L=0.15 W=36 nf=6 mult=1 ad=5.22 as=6.96 pd=37.74 ps=50.32 nrd=0.008056 nrs=0.008056 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 290 0 0 {name=l85 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 980 320 0 0 {name=l86 sig_type=std_logic lab=clkg}
C {lab_pin.sym} 1020 350 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 320 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 320 0 0 {name=MPD3 L=0.15 W=560 nf=32 mult=1 ad=81.2 as=86.27 pd=569.3 ps=604.9 nrd=0.0005179 nrs=0.0005179 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1220 290 0 0 {name=l89 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 1220 350 0 0 {name=l90 sig_type=std_logic lab=clks}
C {lab_pin.sym} 1180 320 0 0 {name=l91 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1220 320 0 0 {name=l92 sig_type=std_logic lab=avdd}
T {16 slices at 82 fF and 80 fF of wire, edge under 100 ps at ss_cold} 1240 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MND3 L=0.15 W=120 nf=24 mult=1 ad=17.4 as=18.85 pd=127.0 ps=137.5 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 290 0 0 {name=l93 sig_type=std_logic lab=clks}
C {lab_pin.sym} 1380 320 0 0 {name=l94 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 1420 350 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 320 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 480 0 0 {name=MPD4 L=0.15 W=9 nf=1 mult=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 nrd=0.03222 nrs=0.03222 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l97 sig_type=std_logic lab=avdd}
C {lab_pin.sym} 20 510 0 0 {name=l98 sig_type=std_logic lab=clk_dig}
C {lab_pin.sym} -20 480 0 0 {name=l99 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 20 480 0 0 {name=l100 sig_type=std_logic lab=avdd}
T {one buf_1 input and its wire, edge under 100 ps at ss_cold} 40 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MND4 L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 0 {name=l101 sig_type=std_logic lab=clk_dig}
C {lab_pin.sym} 180 480 0 0 {name=l102 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 220 510 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 480 0 0 {name=l104 sig_type=std_logic lab=vss}
