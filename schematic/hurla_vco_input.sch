v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 0 40 0 0 {name=p3 lab=pwm}
C {devices/iopin.sym} 0 60 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 0 80 0 0 {name=p5 lab=ftest_1}
C {devices/iopin.sym} 0 100 0 0 {name=p6 lab=ftest_0}
C {devices/iopin.sym} 0 120 0 0 {name=p7 lab=r1_2}
C {devices/iopin.sym} 0 140 0 0 {name=p8 lab=r1_1}
C {devices/iopin.sym} 0 160 0 0 {name=p9 lab=r1_0}
C {devices/iopin.sym} 0 180 0 0 {name=p10 lab=ctrl}
T {Static inverters for the enable and the f1 hold} 0 -80 0 0 0.2 0.2 {}
T {Standard PMOS at L 0.18: at 0.15 they leak about 40 nA/um at ff_hot, 85 C} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPENB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=en}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNENB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 220 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 220 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPF0B W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l10 lab=f0b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l11 lab=ftest_0}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNF0B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=f0b}
C {devices/lab_pin.sym} 420 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 lab=ftest_0}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vss}
T {M1 gate: en heads the pull-down stack, so a mid-rail pwm while en is low draws nothing} 200 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPGE W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 220 330 0 0 {name=l18 lab=g1n}
C {devices/lab_pin.sym} 180 300 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 220 300 0 0 {name=l20 lab=vdd}
T {en low parks M1 off} 260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MPGT W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 420 330 0 0 {name=l22 lab=g1y}
C {devices/lab_pin.sym} 380 300 0 0 {name=l23 lab=ftest_1}
C {devices/lab_pin.sym} 420 300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MPGP W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l25 lab=g1y}
C {devices/lab_pin.sym} 620 330 0 0 {name=l26 lab=g1n}
C {devices/lab_pin.sym} 580 300 0 0 {name=l27 lab=pwm}
C {devices/lab_pin.sym} 620 300 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPGF W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l29 lab=g1y}
C {devices/lab_pin.sym} 820 330 0 0 {name=l30 lab=g1n}
C {devices/lab_pin.sym} 780 300 0 0 {name=l31 lab=f0b}
C {devices/lab_pin.sym} 820 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MNGE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 0 {name=l33 lab=g1n}
C {devices/lab_pin.sym} 220 480 0 0 {name=l34 lab=g1x}
C {devices/lab_pin.sym} 180 450 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 220 450 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MNGT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l37 lab=g1x}
C {devices/lab_pin.sym} 420 480 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 380 450 0 0 {name=l39 lab=ftest_1}
C {devices/lab_pin.sym} 420 450 0 0 {name=l40 lab=vss}
T {ftest_1 forces f2 and wins over ftest_0} 460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MNGP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l41 lab=g1x}
C {devices/lab_pin.sym} 620 480 0 0 {name=l42 lab=g1z}
C {devices/lab_pin.sym} 580 450 0 0 {name=l43 lab=pwm}
C {devices/lab_pin.sym} 620 450 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MNGF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l45 lab=g1z}
C {devices/lab_pin.sym} 820 480 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 780 450 0 0 {name=l47 lab=f0b}
C {devices/lab_pin.sym} 820 450 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M1 W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l50 lab=m1d}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l51 lab=g1n}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l52 lab=vdd}
T {wide so its on-resistance is about 1% of R1} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 150 0 0 {name=RT1 W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 120 0 0 {name=l53 lab=m1d}
C {devices/lab_pin.sym} 1200 180 0 0 {name=l54 lab=m1d_1}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l55 lab=vss}
T {trim unit, about 2% of f2 per step} 1240 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 250 0 0 {name=RT2 W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 220 0 0 {name=l56 lab=m1d_1}
C {devices/lab_pin.sym} 1200 280 0 0 {name=l57 lab=m1d_2}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 350 0 0 {name=RT3 W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l59 lab=m1d_2}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l60 lab=m1d_3}
C {devices/lab_pin.sym} 1180 350 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 450 0 0 {name=RT4 W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 420 0 0 {name=l62 lab=m1d_3}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l63 lab=r1a}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 150 0 0 {name=MSW2 W=1 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l65 lab=m1d}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l66 lab=r1a}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l67 lab=r1_2}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l68 lab=vdd}
T {r1_2 low bypasses 4 units, on-resistance in proportion to the segment} 1560 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 550 0 0 {name=RT5 W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 520 0 0 {name=l69 lab=r1a}
C {devices/lab_pin.sym} 1200 580 0 0 {name=l70 lab=r1a_1}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 650 0 0 {name=RT6 W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 620 0 0 {name=l72 lab=r1a_1}
C {devices/lab_pin.sym} 1200 680 0 0 {name=l73 lab=r1b}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 350 0 0 {name=MSW1 W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 320 0 0 {name=l75 lab=r1a}
C {devices/lab_pin.sym} 1520 380 0 0 {name=l76 lab=r1b}
C {devices/lab_pin.sym} 1480 350 0 0 {name=l77 lab=r1_1}
C {devices/lab_pin.sym} 1520 350 0 0 {name=l78 lab=vdd}
T {r1_1 low bypasses 2 units, on-resistance in proportion to the segment} 1560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 750 0 0 {name=RT7 W=0.69 L=7 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l79 lab=r1b}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l80 lab=r1c}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l81 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=MSW0 W=4 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 520 0 0 {name=l82 lab=r1b}
C {devices/lab_pin.sym} 1520 580 0 0 {name=l83 lab=r1c}
C {devices/lab_pin.sym} 1480 550 0 0 {name=l84 lab=r1_0}
C {devices/lab_pin.sym} 1520 550 0 0 {name=l85 lab=vdd}
T {r1_0 low bypasses 1 units, on-resistance in proportion to the segment} 1560 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 850 0 0 {name=R1F0 W=0.69 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l86 lab=r1c}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l87 lab=r1f_1}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l88 lab=vss}
T {R1 fixed part, sets f2 with the middle code} 1240 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 950 0 0 {name=R1F1 W=0.69 L=24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 920 0 0 {name=l89 lab=r1f_1}
C {devices/lab_pin.sym} 1200 980 0 0 {name=l90 lab=ctrl}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MEN W=2 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l93 lab=r2t}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l94 lab=enb}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l95 lab=vdd}
T {en cuts R2, wide to keep it out of f1} 1960 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 150 0 0 {name=R20 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l96 lab=r2t}
C {devices/lab_pin.sym} 1900 180 0 0 {name=l97 lab=r2_1}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l98 lab=vss}
T {R2 sets f1} 1940 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1900 250 0 0 {name=R21 W=0.69 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l99 lab=r2_1}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l100 lab=ctrl}
C {devices/lab_pin.sym} 1880 250 0 0 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MD W=0.42 L=0.3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l102 lab=ctrl}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l104 lab=ctrl}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l105 lab=vss}
T {lvt diode, a third of the starver width at twice its L to save current} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MOFF W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l106 lab=ctrl}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 2380 200 0 0 {name=l108 lab=enb}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l109 lab=vss}
T {slow ctrl discharge while en is low, long L so the ring stops first} 2460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 400 0 0 {name=CF model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l110 lab=ctrl}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l111 lab=vss}
T {ctrl filter, 1.1 ns rising and 1.9 ns falling with the diode and starver gates; 9 x 9 um cost 6% of static gain} 2440 380 0 0 0.2 0.2 {}
