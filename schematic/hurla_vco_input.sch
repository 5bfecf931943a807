v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 250 -100 250 {}
N -160 300 -100 300 {}
N -160 350 -100 350 {}
N -160 400 -100 400 {}
N -40 -300 -20 -300 {}
N -40 -300 -40 -225 {}
N -40 -225 -40 -150 {}
N -40 -150 -20 -150 {}
N -160 -225 -40 -225 {}
N 20 -270 20 -225 {}
N 20 -225 20 -180 {}
N 20 -225 50 -225 {}
N 20 -500 20 -330 {}
N 20 -120 20 900 {}
N 260 -300 280 -300 {}
N 260 -300 260 -225 {}
N 260 -225 260 -150 {}
N 260 -150 280 -150 {}
N 140 -225 260 -225 {}
N 320 -270 320 -225 {}
N 320 -225 320 -180 {}
N 320 -225 350 -225 {}
N 320 -500 320 -330 {}
N 320 -120 320 900 {}
N 620 -500 620 -380 {}
N 820 -500 820 -330 {}
N 620 -320 620 -300 {}
N 580 -300 620 -300 {}
N 620 -300 720 -300 {}
N 580 -300 580 -280 {}
N 720 -300 720 -280 {}
N 580 -220 580 -180 {}
N 720 -220 720 -180 {}
N 820 -270 820 -180 {}
N 580 -180 580 -130 {}
N 580 -180 720 -180 {}
N 720 -180 820 -180 {}
N 820 -180 900 -180 {}
N 900 -300 900 -180 {}
N 900 -300 980 -300 {}
N 580 -70 580 -30 {}
N 580 -30 680 -30 {}
N 680 -30 780 -30 {}
N 680 -30 680 0 {}
N 780 -30 780 20 {}
N 680 60 680 100 {}
N 680 160 680 900 {}
N 780 80 780 900 {}
N 420 -250 460 -250 {}
N 460 -250 540 -250 {}
N 460 -250 460 30 {}
N 460 30 640 30 {}
N 1020 -500 1020 -330 {}
N 1020 -270 1020 -250 {}
N 1020 -250 1100 -250 {}
N 1100 -250 1220 -250 {}
N 1220 -250 1220 -80 {}
N 1100 -250 1100 -230 {}
N 1100 -170 1100 -130 {}
N 1100 -70 1100 -30 {}
N 1100 30 1100 70 {}
N 1100 130 1100 150 {}
N 1220 -20 1220 150 {}
N 1100 150 1220 150 {}
N 1100 150 1100 220 {}
N 1100 280 1100 320 {}
N 1100 380 1100 400 {}
N 1220 150 1220 235 {}
N 1220 295 1220 400 {}
N 1100 400 1220 400 {}
N 1100 400 1100 420 {}
N 1220 400 1220 420 {}
N 1220 480 1220 500 {}
N 1100 500 1220 500 {}
N 1100 480 1100 500 {}
N 1100 500 1100 520 {}
N 1100 580 1100 620 {}
N 1100 680 1100 720 {}
N 1400 -500 1400 -330 {}
N 1400 -270 1400 -230 {}
N 1400 -170 1400 -130 {}
N 1400 -70 1400 720 {}
N 1100 720 1400 720 {}
N 1400 720 1620 720 {}
N 1620 720 1880 720 {}
N 1880 720 2160 720 {}
N 1620 720 1620 750 {}
N 1620 750 1620 770 {}
N 1560 750 1620 750 {}
N 1560 750 1560 800 {}
N 1560 800 1580 800 {}
N 1620 830 1620 900 {}
N 1880 720 1880 770 {}
N 1880 830 1880 900 {}
N -160 -500 20 -500 {}
N 20 -500 320 -500 {}
N 320 -500 620 -500 {}
N 620 -500 820 -500 {}
N 820 -500 1020 -500 {}
N 1020 -500 1400 -500 {}
N -160 900 20 900 {}
N 20 900 320 900 {}
N 320 900 680 900 {}
N 680 900 780 900 {}
N 780 900 1620 900 {}
N 1620 900 1880 900 {}
C {devices/iopin.sym} -160 -500 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 900 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 420 -250 0 0 {name=p3 lab=pwm}
C {devices/iopin.sym} -160 -225 0 0 {name=p4 lab=en}
C {devices/iopin.sym} -160 250 0 0 {name=p5 lab=ftest_1}
C {devices/iopin.sym} 140 -225 0 0 {name=p6 lab=ftest_0}
C {devices/iopin.sym} -160 300 0 0 {name=p7 lab=r1_2}
C {devices/iopin.sym} -160 350 0 0 {name=p8 lab=r1_1}
C {devices/iopin.sym} -160 400 0 0 {name=p9 lab=r1_0}
C {devices/iopin.sym} 2160 720 0 1 {name=p10 lab=ctrl}
T {trim and test codes, static} -160 220 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 250 0 1 {name=l1 sig_type=std_logic lab=ftest_1}
C {devices/lab_pin.sym} -100 300 0 1 {name=l2 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} -100 350 0 1 {name=l3 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} -100 400 0 1 {name=l4 sig_type=std_logic lab=r1_0}
T {Standard PMOS at L 0.18: at 0.15 they leak about 40 nA/um at ff_hot, 85 C} -160 -620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPENB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {static inverter} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MNENB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 50 -225 0 1 {name=l7 sig_type=std_logic lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPF0B W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -150 0 0 {name=MNF0B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 350 -225 0 1 {name=l10 sig_type=std_logic lab=f0b}
T {M1 gate: en heads the pull-down stack, so a mid-rail pwm while en is low draws nothing} 420 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=MPGT W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l11 sig_type=std_logic lab=ftest_1}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 -250 0 0 {name=MPGP W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MPGF W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l14 sig_type=std_logic lab=f0b}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPGE W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l16 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l17 sig_type=std_logic lab=vdd}
T {en low parks M1 off} 860 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -100 0 0 {name=MNGE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 580 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 30 0 0 {name=MNGP W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 30 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 130 0 0 {name=MNGF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 130 0 0 {name=l21 sig_type=std_logic lab=f0b}
C {devices/lab_pin.sym} 680 130 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 760 50 0 0 {name=MNGT W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 50 0 0 {name=l23 sig_type=std_logic lab=ftest_1}
C {devices/lab_pin.sym} 780 50 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ftest_1 forces f2 and wins over ftest_0} 820 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M1 W=12 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {wide so its on-resistance stays small against the shorter R1} 1060 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -200 0 0 {name=RT1 W=2.85 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l26 sig_type=std_logic lab=vss}
T {trim unit, about 3% of f2 per step, so the ss and ff parts trim to inner codes} 1140 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -100 0 0 {name=RT2 W=2.85 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RT3 W=2.85 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 100 0 0 {name=RT4 W=2.85 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -50 0 0 {name=MSW2 W=6 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -50 0 0 {name=l30 sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {r1_2 low bypasses 4 units, on-resistance in proportion to the segment} 1260 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 250 0 0 {name=RT5 W=2.85 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 350 0 0 {name=RT6 W=2.85 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 265 0 0 {name=MSW1 W=12 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 265 0 0 {name=l34 sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 1220 265 0 1 {name=l35 sig_type=std_logic lab=vdd}
T {r1_1 low bypasses 2 units} 1260 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 450 0 0 {name=RT7 W=2.85 L=10.33 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MSW0 W=24 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l37 sig_type=std_logic lab=r1_0}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {r1_0 low bypasses 1 unit} 1260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 550 0 0 {name=R1F0 W=2.85 L=11.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l39 sig_type=std_logic lab=vss}
T {R1 fixed part, sets f2 with the middle code} 1140 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 650 0 0 {name=R1F1 W=2.85 L=11.36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 650 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 -300 0 0 {name=MEN W=8 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -300 0 0 {name=l41 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l42 sig_type=std_logic lab=vdd}
T {en cuts R2, wide to keep it out of f1} 1440 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -200 0 0 {name=R20 W=2.85 L=82.61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l43 sig_type=std_logic lab=vss}
T {R2 sets f1; the network is four times as wide as the first cut's, so its current and the diode's are too} 1440 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -100 0 0 {name=R21 W=2.85 L=82.61 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MD W=17.8 L=4.05 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 800 0 1 {name=l45 sig_type=std_logic lab=vss}
T {standard-Vt diode, W/L 4.4: about 49 uA at f1, four times the first cut's, because its noise current over its own current sets two thirds of the rings' FM noise; ctrl stays near 0.84 to 1.01 V. Its 72 um2 set the ctrl time constant, so the area trades flicker noise against the gain lost on ctrl at 80 MHz} 1660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 800 0 0 {name=MOFF W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1840 800 0 0 {name=l46 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1880 800 0 1 {name=l47 sig_type=std_logic lab=vss}
T {slow ctrl discharge while en is low, long L so the ring stops first} 1920 780 0 0 0.2 0.2 {}
T {no filter capacitor: the diode, mirror and starver gates set the ctrl time constant} 1980 640 0 0 0.2 0.2 {}
