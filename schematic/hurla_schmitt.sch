v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=outn}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=nbias}
C {devices/iopin.sym} -400 140 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -400 160 0 0 {name=p9 lab=hys_2}
C {devices/iopin.sym} -400 180 0 0 {name=p10 lab=hys_1}
C {devices/iopin.sym} -400 200 0 0 {name=p11 lab=hys_0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=srcn}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {lvt pair, Vov for trip points in linear range} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l7 lab=srcp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MT1 W=8 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 lab=srcn}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
T {tail half, 3 units, low Vdsat} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MT2 W=8 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l13 lab=srcp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RDEG W=0.69 L=13.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l17 lab=srcn}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l18 lab=srcp}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l19 lab=vss}
T {degeneration widens the linear range} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=MA1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l23 lab=vdd}
T {diode load A} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MA2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 20 450 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MB1 W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 380 450 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 420 480 0 0 {name=l30 lab=outn}
C {devices/lab_pin.sym} 420 450 0 0 {name=l31 lab=vdd}
T {cross load B > A, base hysteresis} 460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MB2 W=4.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 780 450 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 820 480 0 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 820 450 0 0 {name=l35 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MNH0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l36 lab=hys_b0}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l37 lab=hys_0}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l39 lab=vss}
T {code 0 inverter} 1260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MPH0 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l41 lab=hys_0}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l42 lab=hys_b0}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l43 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 450 0 0 {name=MS0N W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l45 lab=hys_b0}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l46 lab=src0n}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l47 lab=vdd}
T {code switch, wide for a small drop} 2060 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MS0P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} -20 700 0 0 {name=l49 lab=hys_b0}
C {devices/lab_pin.sym} 20 730 0 0 {name=l50 lab=src0p}
C {devices/lab_pin.sym} 20 700 0 0 {name=l51 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MX0N W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l52 lab=src0n}
C {devices/lab_pin.sym} 380 700 0 0 {name=l53 lab=outp}
C {devices/lab_pin.sym} 420 730 0 0 {name=l54 lab=outn}
C {devices/lab_pin.sym} 420 700 0 0 {name=l55 lab=vdd}
T {extra cross load, weight 1} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MX0P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l56 lab=src0p}
C {devices/lab_pin.sym} 780 700 0 0 {name=l57 lab=outn}
C {devices/lab_pin.sym} 820 730 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} 820 700 0 0 {name=l59 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MNH1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l60 lab=hys_b1}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l61 lab=hys_1}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 700 0 0 {name=MPH1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l65 lab=hys_1}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l66 lab=hys_b1}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l67 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MS1N W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l69 lab=hys_b1}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l70 lab=src1n}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l71 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 950 0 0 {name=MS1P W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} -20 950 0 0 {name=l73 lab=hys_b1}
C {devices/lab_pin.sym} 20 980 0 0 {name=l74 lab=src1p}
C {devices/lab_pin.sym} 20 950 0 0 {name=l75 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 950 0 0 {name=MX1N W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 920 0 0 {name=l76 lab=src1n}
C {devices/lab_pin.sym} 380 950 0 0 {name=l77 lab=outp}
C {devices/lab_pin.sym} 420 980 0 0 {name=l78 lab=outn}
C {devices/lab_pin.sym} 420 950 0 0 {name=l79 lab=vdd}
T {extra cross load, weight 2} 460 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 950 0 0 {name=MX1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 920 0 0 {name=l80 lab=src1p}
C {devices/lab_pin.sym} 780 950 0 0 {name=l81 lab=outn}
C {devices/lab_pin.sym} 820 980 0 0 {name=l82 lab=outp}
C {devices/lab_pin.sym} 820 950 0 0 {name=l83 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=MNH2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l84 lab=hys_b2}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l85 lab=hys_2}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 950 0 0 {name=MPH2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 920 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l89 lab=hys_2}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l90 lab=hys_b2}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l91 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 950 0 0 {name=MS2N W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 920 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1980 950 0 0 {name=l93 lab=hys_b2}
C {devices/lab_pin.sym} 2020 980 0 0 {name=l94 lab=src2n}
C {devices/lab_pin.sym} 2020 950 0 0 {name=l95 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MS2P W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l97 lab=hys_b2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l98 lab=src2p}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l99 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MX2N W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l100 lab=src2n}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l101 lab=outp}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l102 lab=outn}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l103 lab=vdd}
T {extra cross load, weight 4} 460 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MX2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l104 lab=src2p}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l105 lab=outn}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l106 lab=outp}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l107 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MUP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l109 lab=en}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l110 lab=outp}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l111 lab=vdd}
T {off state: outputs at vdd} 1260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MUN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l113 lab=en}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l114 lab=outn}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l115 lab=vdd}
