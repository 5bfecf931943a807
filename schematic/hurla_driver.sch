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
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=en}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=pwmp}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=pwmn}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=en_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {enable inverter} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPEN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 230 0 0 {name=l7 lab=en_b}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPDA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 lab=mA}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 lab=vdd}
T {mirrors Schmitt load current} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNDA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l13 lab=mA}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l14 lab=mA}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l16 lab=vss}
T {mirror diode} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MPOA W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l18 lab=inn}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l19 lab=oA}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNOA W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l21 lab=oA}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l22 lab=mA}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l24 lab=vss}
T {rail-to-rail output} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MOFFA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l25 lab=oA}
C {devices/lab_pin.sym} -20 450 0 0 {name=l26 lab=en_b}
C {devices/lab_pin.sym} 20 480 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l28 lab=vss}
T {off: node low} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MN1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l29 lab=xA}
C {devices/lab_pin.sym} 380 450 0 0 {name=l30 lab=oA}
C {devices/lab_pin.sym} 420 480 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 450 0 0 {name=l32 lab=vss}
T {buffer} 460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MP1A W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 450 0 0 {name=l34 lab=oA}
C {devices/lab_pin.sym} 820 480 0 0 {name=l35 lab=xA}
C {devices/lab_pin.sym} 820 450 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MNAA1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l38 lab=xA}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l39 lab=gAp}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l40 lab=vdd}
T {predriver nand} 1260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MNAA2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l42 lab=en}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l43 lab=gAp}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 450 0 0 {name=MNAA3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l45 lab=gAp}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l46 lab=xA}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l47 lab=nA}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNAA4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l49 lab=nA}
C {devices/lab_pin.sym} -20 700 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 20 730 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MNOA1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 380 700 0 0 {name=l54 lab=en_b}
C {devices/lab_pin.sym} 420 730 0 0 {name=l55 lab=qA}
C {devices/lab_pin.sym} 420 700 0 0 {name=l56 lab=vdd}
T {predriver nor} 460 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=MNOA2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l57 lab=qA}
C {devices/lab_pin.sym} 780 700 0 0 {name=l58 lab=xA}
C {devices/lab_pin.sym} 820 730 0 0 {name=l59 lab=gAn}
C {devices/lab_pin.sym} 820 700 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MNOA3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l61 lab=gAn}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l62 lab=xA}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=MNOA4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l65 lab=gAn}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l66 lab=en_b}
C {devices/lab_pin.sym} 1620 730 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 700 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 700 0 0 {name=MPFA W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l70 lab=gAp}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l71 lab=pwmp}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l72 lab=vdd}
T {output, Ron << Rfb} 2060 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MNFA W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 0 {name=l73 lab=pwmp}
C {devices/lab_pin.sym} -20 950 0 0 {name=l74 lab=gAn}
C {devices/lab_pin.sym} 20 980 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 950 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 950 0 0 {name=MPDB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 920 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 380 950 0 0 {name=l78 lab=inn}
C {devices/lab_pin.sym} 420 980 0 0 {name=l79 lab=mB}
C {devices/lab_pin.sym} 420 950 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 950 0 0 {name=MNDB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 920 0 0 {name=l81 lab=mB}
C {devices/lab_pin.sym} 780 950 0 0 {name=l82 lab=mB}
C {devices/lab_pin.sym} 820 980 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 950 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 950 0 0 {name=MPOB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l86 lab=inp}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l87 lab=oB}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 950 0 0 {name=MNOB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 920 0 0 {name=l89 lab=oB}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l90 lab=mB}
C {devices/lab_pin.sym} 1620 980 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1620 950 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 950 0 0 {name=MOFFB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 920 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1980 950 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 2020 980 0 0 {name=l95 lab=oB}
C {devices/lab_pin.sym} 2020 950 0 0 {name=l96 lab=vdd}
T {off: node high} 2060 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MN1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l97 lab=xB}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l98 lab=oB}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP1B W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l102 lab=oB}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l103 lab=xB}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MNAB1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l106 lab=xB}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l107 lab=gBp}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MNAB2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l110 lab=en}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l111 lab=gBp}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNAB3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l113 lab=gBp}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l114 lab=xB}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l115 lab=nB}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MNAB4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l117 lab=nB}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1450 0 0 {name=MNOB1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l122 lab=en_b}
C {devices/lab_pin.sym} 20 1480 0 0 {name=l123 lab=qB}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1450 0 0 {name=MNOB2 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1420 0 0 {name=l125 lab=qB}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l126 lab=xB}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l127 lab=gBn}
C {devices/lab_pin.sym} 420 1450 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1450 0 0 {name=MNOB3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l129 lab=gBn}
C {devices/lab_pin.sym} 780 1450 0 0 {name=l130 lab=xB}
C {devices/lab_pin.sym} 820 1480 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 820 1450 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1450 0 0 {name=MNOB4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1420 0 0 {name=l133 lab=gBn}
C {devices/lab_pin.sym} 1180 1450 0 0 {name=l134 lab=en_b}
C {devices/lab_pin.sym} 1220 1480 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1220 1450 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1450 0 0 {name=MPFB W=20 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1420 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1580 1450 0 0 {name=l138 lab=gBp}
C {devices/lab_pin.sym} 1620 1480 0 0 {name=l139 lab=pwmn}
C {devices/lab_pin.sym} 1620 1450 0 0 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1450 0 0 {name=MNFB W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1420 0 0 {name=l141 lab=pwmn}
C {devices/lab_pin.sym} 1980 1450 0 0 {name=l142 lab=gBn}
C {devices/lab_pin.sym} 2020 1480 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 2020 1450 0 0 {name=l144 lab=vss}
