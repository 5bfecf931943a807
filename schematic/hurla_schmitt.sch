v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -440 -560 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -440 400 0 0 {name=p6 lab=vss}
C {devices/iopin.sym} -440 -50 0 0 {name=p9 lab=inp}
C {devices/iopin.sym} -440 0 0 0 {name=p10 lab=inn}
C {devices/iopin.sym} 1960 -240 0 1 {name=p8 lab=outp}
C {devices/iopin.sym} 1960 -270 0 1 {name=p7 lab=outn}
C {devices/iopin.sym} -440 320 0 0 {name=p11 lab=nbias}
C {devices/iopin.sym} 1900 -420 0 1 {name=p4 lab=en}
C {devices/iopin.sym} 1240 190 0 0 {name=p3 lab=hys_2}
C {devices/iopin.sym} 880 190 0 0 {name=p2 lab=hys_1}
C {devices/iopin.sym} 520 190 0 0 {name=p1 lab=hys_0}
C {sky130_fd_pr/pfet_01v8.sym} -300 -330 0 0 {name=MA1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -120 -330 0 0 {name=MB1 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 120 -330 0 1 {name=MB2 W=3.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -330 0 1 {name=MA2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -50 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 1 {name=M2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=RDEG W=0.69 L=2 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=MT1 W=12 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 1 {name=MT2 W=12 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -330 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -330 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -330 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 250 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 80 0 1 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -450 0 0 {name=MS0N W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -450 0 1 {name=MS0P W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -350 0 0 {name=MX0N W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 720 -350 0 1 {name=MX0P W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -450 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -450 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 700 -350 0 0 {name=l13 sig_type=std_logic lab=vdd}
N 580 -420 580 -380 {lab=src0n}
N 700 -420 700 -380 {lab=src0p}
N 580 -400 620 -400 {lab=src0n}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l14 sig_type=std_logic lab=src0n}
N 700 -400 660 -400 {lab=src0p}
C {devices/lab_pin.sym} 660 -400 0 0 {name=l15 sig_type=std_logic lab=src0p}
N 540 -450 540 -500 {lab=hys_b0}
N 540 -500 740 -500 {lab=hys_b0}
N 740 -500 740 -450 {lab=hys_b0}
C {devices/lab_pin.sym} 640 -500 0 0 {name=l16 sig_type=std_logic lab=hys_b0}
T {code switch, wide for a small drop} 520 -620 0 0 0.2 0.2 {}
T {extra cross load, weight 1} 520 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 130 0 0 {name=MPH0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 620 250 0 0 {name=MNH0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 100 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 130 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 250 0 0 {name=l19 sig_type=std_logic lab=vss}
N 600 130 600 190 {lab=hys_0}
N 600 190 600 250 {lab=hys_0}
N 520 190 600 190 {lab=hys_0}
N 640 160 640 190 {lab=hys_b0}
N 640 190 640 220 {lab=hys_b0}
N 640 190 700 190 {lab=hys_b0}
C {devices/lab_pin.sym} 700 190 0 1 {name=l20 sig_type=std_logic lab=hys_b0}
N 640 280 640 400 {lab=vss}
T {code inverter} 660 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -450 0 0 {name=MS1N W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -450 0 1 {name=MS1P W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 920 -350 0 0 {name=MX1N W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -350 0 1 {name=MX1P W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 940 -450 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -450 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 -350 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 -350 0 0 {name=l24 sig_type=std_logic lab=vdd}
N 940 -420 940 -380 {lab=src1n}
N 1060 -420 1060 -380 {lab=src1p}
N 940 -400 980 -400 {lab=src1n}
C {devices/lab_pin.sym} 980 -400 0 1 {name=l25 sig_type=std_logic lab=src1n}
N 1060 -400 1020 -400 {lab=src1p}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l26 sig_type=std_logic lab=src1p}
N 900 -450 900 -500 {lab=hys_b1}
N 900 -500 1100 -500 {lab=hys_b1}
N 1100 -500 1100 -450 {lab=hys_b1}
C {devices/lab_pin.sym} 1000 -500 0 0 {name=l27 sig_type=std_logic lab=hys_b1}
T {code switch, wide for a small drop} 880 -620 0 0 0.2 0.2 {}
T {weight 2.17: with the fixed load, code 2 holds the tt part at 80 MHz} 880 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 130 0 0 {name=MPH1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 250 0 0 {name=MNH1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 130 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1000 250 0 0 {name=l30 sig_type=std_logic lab=vss}
N 960 130 960 190 {lab=hys_1}
N 960 190 960 250 {lab=hys_1}
N 880 190 960 190 {lab=hys_1}
N 1000 160 1000 190 {lab=hys_b1}
N 1000 190 1000 220 {lab=hys_b1}
N 1000 190 1060 190 {lab=hys_b1}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l31 sig_type=std_logic lab=hys_b1}
N 1000 280 1000 400 {lab=vss}
T {code inverter} 1020 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -450 0 0 {name=MS2N W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -450 0 1 {name=MS2P W=12 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1280 -350 0 0 {name=MX2N W=2.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -350 0 1 {name=MX2P W=2.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -450 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -450 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -350 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 -350 0 0 {name=l35 sig_type=std_logic lab=vdd}
N 1300 -420 1300 -380 {lab=src2n}
N 1420 -420 1420 -380 {lab=src2p}
N 1300 -400 1340 -400 {lab=src2n}
C {devices/lab_pin.sym} 1340 -400 0 1 {name=l36 sig_type=std_logic lab=src2n}
N 1420 -400 1380 -400 {lab=src2p}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l37 sig_type=std_logic lab=src2p}
N 1260 -450 1260 -500 {lab=hys_b2}
N 1260 -500 1460 -500 {lab=hys_b2}
N 1460 -500 1460 -450 {lab=hys_b2}
C {devices/lab_pin.sym} 1360 -500 0 0 {name=l38 sig_type=std_logic lab=hys_b2}
T {code switch, wide for a small drop} 1240 -620 0 0 0.2 0.2 {}
T {weight 4.67, past the sum of the others so the mid-code step is not the smallest} 1240 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 130 0 0 {name=MPH2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1340 250 0 0 {name=MNH2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 130 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 250 0 0 {name=l41 sig_type=std_logic lab=vss}
N 1320 130 1320 190 {lab=hys_2}
N 1320 190 1320 250 {lab=hys_2}
N 1240 190 1320 190 {lab=hys_2}
N 1360 160 1360 190 {lab=hys_b2}
N 1360 190 1360 220 {lab=hys_b2}
N 1360 190 1420 190 {lab=hys_b2}
C {devices/lab_pin.sym} 1420 190 0 1 {name=l42 sig_type=std_logic lab=hys_b2}
N 1360 280 1360 400 {lab=vss}
T {code inverter} 1380 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -350 0 0 {name=MUN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -350 0 1 {name=MUP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1660 -350 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 -350 0 0 {name=l44 sig_type=std_logic lab=vdd}
N 1620 -350 1620 -420 {lab=en}
N 1620 -420 1820 -420 {lab=en}
N 1820 -420 1820 -350 {lab=en}
N 1820 -420 1900 -420 {lab=en}
T {off: both outputs at vdd} 1620 -300 0 0 0.2 0.2 {}
N -280 -360 -280 -560 {lab=vdd}
N -100 -360 -100 -560 {lab=vdd}
N 100 -360 100 -560 {lab=vdd}
N 280 -360 280 -560 {lab=vdd}
N 580 -480 580 -560 {lab=vdd}
N 700 -480 700 -560 {lab=vdd}
N 940 -480 940 -560 {lab=vdd}
N 1060 -480 1060 -560 {lab=vdd}
N 1300 -480 1300 -560 {lab=vdd}
N 1420 -480 1420 -560 {lab=vdd}
N 1660 -380 1660 -560 {lab=vdd}
N 1780 -380 1780 -560 {lab=vdd}
N -280 -560 -100 -560 {lab=vdd}
N -100 -560 100 -560 {lab=vdd}
N 100 -560 280 -560 {lab=vdd}
N 280 -560 580 -560 {lab=vdd}
N 580 -560 700 -560 {lab=vdd}
N 700 -560 940 -560 {lab=vdd}
N 940 -560 1060 -560 {lab=vdd}
N 1060 -560 1300 -560 {lab=vdd}
N 1300 -560 1420 -560 {lab=vdd}
N 1420 -560 1660 -560 {lab=vdd}
N 1660 -560 1780 -560 {lab=vdd}
N -440 -560 -280 -560 {lab=vdd}
N -180 280 -180 400 {lab=vss}
N 180 280 180 400 {lab=vss}
N -180 400 180 400 {lab=vss}
N 180 400 640 400 {lab=vss}
N 640 400 1000 400 {lab=vss}
N 1000 400 1360 400 {lab=vss}
N -440 400 -180 400 {lab=vss}
N -280 -300 -280 -270 {lab=outn}
N -100 -300 -100 -270 {lab=outn}
N 140 -330 140 -270 {lab=outn}
N 580 -320 580 -270 {lab=outn}
N 740 -350 740 -270 {lab=outn}
N 940 -320 940 -270 {lab=outn}
N 1100 -350 1100 -270 {lab=outn}
N 1300 -320 1300 -270 {lab=outn}
N 1460 -350 1460 -270 {lab=outn}
N 1660 -320 1660 -270 {lab=outn}
N -340 -270 -280 -270 {lab=outn}
N -280 -270 -180 -270 {lab=outn}
N -180 -270 -100 -270 {lab=outn}
N -100 -270 140 -270 {lab=outn}
N 140 -270 580 -270 {lab=outn}
N 580 -270 740 -270 {lab=outn}
N 740 -270 940 -270 {lab=outn}
N 940 -270 1100 -270 {lab=outn}
N 1100 -270 1300 -270 {lab=outn}
N 1300 -270 1460 -270 {lab=outn}
N 1460 -270 1660 -270 {lab=outn}
N 1660 -270 1960 -270 {lab=outn}
N -320 -330 -340 -330 {lab=outn}
N -340 -330 -340 -270 {lab=outn}
N -180 -80 -180 -270 {lab=outn}
N 100 -300 100 -240 {lab=outp}
N 280 -300 280 -240 {lab=outp}
N -140 -330 -140 -240 {lab=outp}
N 700 -320 700 -240 {lab=outp}
N 540 -350 540 -240 {lab=outp}
N 1060 -320 1060 -240 {lab=outp}
N 900 -350 900 -240 {lab=outp}
N 1420 -320 1420 -240 {lab=outp}
N 1260 -350 1260 -240 {lab=outp}
N 1780 -320 1780 -240 {lab=outp}
N -140 -240 100 -240 {lab=outp}
N 100 -240 180 -240 {lab=outp}
N 180 -240 280 -240 {lab=outp}
N 280 -240 340 -240 {lab=outp}
N 340 -240 540 -240 {lab=outp}
N 540 -240 700 -240 {lab=outp}
N 700 -240 900 -240 {lab=outp}
N 900 -240 1060 -240 {lab=outp}
N 1060 -240 1260 -240 {lab=outp}
N 1260 -240 1420 -240 {lab=outp}
N 1420 -240 1780 -240 {lab=outp}
N 1780 -240 1960 -240 {lab=outp}
N 320 -330 340 -330 {lab=outp}
N 340 -330 340 -240 {lab=outp}
N 180 -80 180 -240 {lab=outp}
C {devices/lab_pin.sym} -180 50 0 1 {name=l45 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 180 110 0 0 {name=l46 sig_type=std_logic lab=srcp}
N -180 -20 -180 50 {lab=srcn}
N -180 50 -180 220 {lab=srcn}
N -180 50 0 50 {lab=srcn}
N 180 -20 180 110 {lab=srcp}
N 180 110 180 220 {lab=srcp}
N 180 110 0 110 {lab=srcp}
N -440 -50 -220 -50 {lab=inp}
N -440 0 240 0 {lab=inn}
N 240 0 240 -50 {lab=inn}
N 240 -50 220 -50 {lab=inn}
N -220 250 -220 320 {lab=nbias}
N 220 250 220 320 {lab=nbias}
N -220 320 220 320 {lab=nbias}
N -440 320 -220 320 {lab=nbias}
T {diode load A} -560 -360 0 0 0.2 0.2 {}
T {cross load B 1.1 A: code 0, the ss part's, still regenerates at 1.98 V and -40 C and runs at 79 MHz at the ss trim point} -150 -400 0 0 0.2 0.2 {}
T {lvt pair, trip points inside its linear range} -460 -110 0 0 0.2 0.2 {}
T {short degeneration: the pair's overdrive, not I Rdeg, sets most of the trip point} 20 140 0 0 0.2 0.2 {}
T {tail half, three bias units} -460 200 0 0 0.2 0.2 {}
