v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -700 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -700 -100 0 0 {name=p5 lab=vss}
C {devices/iopin.sym} -700 -640 0 0 {name=p6 lab=inp}
C {devices/iopin.sym} -700 -600 0 0 {name=p7 lab=inn}
C {devices/iopin.sym} -600 -350 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 1700 -430 0 1 {name=p1 lab=pwmp}
C {devices/iopin.sym} 1700 270 0 1 {name=p2 lab=pwmn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MPDA W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MNDA W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MPOA W=7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=MNOA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 -570 20 -330 {lab=mA}
N 20 -330 20 -280 {lab=mA}
N -20 -250 -20 -330 {lab=mA}
N -20 -330 20 -330 {lab=mA}
N 180 -250 180 -330 {lab=mA}
N 180 -330 20 -330 {lab=mA}
N 220 -570 220 -450 {lab=oA}
N 220 -450 220 -280 {lab=oA}
N -200 -600 -20 -600 {lab=inp}
C {devices/lab_pin.sym} -200 -600 0 0 {name=l1 sig_type=std_logic lab=inp}
N 180 -600 180 -660 {lab=inn}
N 180 -660 -200 -660 {lab=inn}
C {devices/lab_pin.sym} -200 -660 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l3 sig_type=std_logic lab=mA}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l4 sig_type=std_logic lab=oA}
C {devices/lab_pin.sym} 540 -450 0 0 {name=l5 sig_type=std_logic lab=xA}
T {leg: mirrors the Schmitt load, 1.5 um for about 17 uA, the only static current} -200 -560 0 0 0.2 0.2 {}
T {7 um pull-up against the 4x mirror, equal pulls at sp = sn} 240 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -250 0 0 {name=MOFFA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 400 -280 400 -450 {lab=oA}
C {devices/lab_pin.sym} 400 -250 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -250 0 1 {name=l7 sig_type=std_logic lab=en_b}
N 220 -450 400 -450 {lab=oA}
N 400 -450 500 -450 {lab=oA}
T {off: node at its rail} 420 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -600 0 0 {name=MP1A W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 -250 0 0 {name=MN1A W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 -600 500 -450 {lab=oA}
N 500 -450 500 -250 {lab=oA}
N 540 -570 540 -450 {lab=xA}
N 540 -450 540 -280 {lab=xA}
T {buffer, 2/1 um for the predriver gates} 560 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -600 0 0 {name=MNAA1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 -600 0 0 {name=MNAA2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -370 0 0 {name=MNAA3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 -250 0 0 {name=MNAA4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 -570 740 -500 {lab=gAp}
N 740 -500 740 -400 {lab=gAp}
N 900 -570 900 -500 {lab=gAp}
N 900 -500 740 -500 {lab=gAp}
N 740 -340 740 -280 {lab=nA}
C {devices/lab_pin.sym} 760 -310 0 0 {name=l8 sig_type=std_logic lab=nA}
N 740 -310 760 -310 {lab=nA}
C {devices/lab_pin.sym} 860 -600 0 1 {name=l9 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 700 -250 0 1 {name=l10 sig_type=std_logic lab=en}
N 540 -450 640 -450 {lab=xA}
N 640 -450 640 -600 {lab=xA}
N 640 -600 700 -600 {lab=xA}
N 640 -450 640 -370 {lab=xA}
N 640 -370 700 -370 {lab=xA}
C {devices/lab_pin.sym} 740 -500 0 0 {name=l11 sig_type=std_logic lab=gAp}
T {predriver nand, sets the output pull-up} 760 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -600 0 0 {name=MNOA1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -480 0 0 {name=MNOA2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -250 0 0 {name=MNOA3 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -250 0 0 {name=MNOA4 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1120 -570 1120 -510 {lab=qA}
N 1120 -540 1140 -540 {lab=qA}
C {devices/lab_pin.sym} 1140 -540 0 0 {name=l12 sig_type=std_logic lab=qA}
N 1120 -450 1120 -360 {lab=gAn}
N 1120 -360 1120 -280 {lab=gAn}
N 1120 -360 1280 -360 {lab=gAn}
N 1280 -360 1280 -280 {lab=gAn}
C {devices/lab_pin.sym} 1080 -600 0 1 {name=l13 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1240 -250 0 0 {name=l14 sig_type=std_logic lab=en_b}
N 640 -450 1040 -450 {lab=xA}
N 1040 -450 1040 -480 {lab=xA}
N 1040 -480 1080 -480 {lab=xA}
N 1040 -450 1040 -250 {lab=xA}
N 1040 -250 1080 -250 {lab=xA}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l15 sig_type=std_logic lab=gAn}
T {predriver nor, sets the output pull-down} 1140 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=MPFA W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -250 0 0 {name=MNFA W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 -500 1400 -500 {lab=gAp}
N 1400 -500 1400 -600 {lab=gAp}
N 1400 -600 1480 -600 {lab=gAp}
N 1280 -360 1420 -360 {lab=gAn}
N 1420 -360 1420 -250 {lab=gAn}
N 1420 -250 1480 -250 {lab=gAn}
N 1520 -570 1520 -430 {lab=pwmp}
N 1520 -430 1520 -280 {lab=pwmp}
N 1520 -430 1700 -430 {lab=pwmp}
T {pwm to the VCO input, one gate load} 1540 -660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 -600 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -600 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -600 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 -600 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -250 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -250 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 -250 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -250 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 -250 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -250 0 0 {name=l31 sig_type=std_logic lab=vss}
N 20 -630 20 -700 {lab=vdd}
N 220 -630 220 -700 {lab=vdd}
N 540 -630 540 -700 {lab=vdd}
N 740 -630 740 -700 {lab=vdd}
N 900 -630 900 -700 {lab=vdd}
N 1120 -630 1120 -700 {lab=vdd}
N 1520 -630 1520 -700 {lab=vdd}
N 20 -700 220 -700 {lab=vdd}
N 220 -700 540 -700 {lab=vdd}
N 540 -700 740 -700 {lab=vdd}
N 740 -700 900 -700 {lab=vdd}
N 900 -700 1120 -700 {lab=vdd}
N 1120 -700 1520 -700 {lab=vdd}
N 20 -220 20 -100 {lab=vss}
N 220 -220 220 -100 {lab=vss}
N 400 -220 400 -100 {lab=vss}
N 540 -220 540 -100 {lab=vss}
N 740 -220 740 -100 {lab=vss}
N 1120 -220 1120 -100 {lab=vss}
N 1280 -220 1280 -100 {lab=vss}
N 1520 -220 1520 -100 {lab=vss}
N 20 -100 220 -100 {lab=vss}
N 220 -100 400 -100 {lab=vss}
N 400 -100 540 -100 {lab=vss}
N 540 -100 740 -100 {lab=vss}
N 740 -100 1120 -100 {lab=vss}
N 1120 -100 1280 -100 {lab=vss}
N 1280 -100 1520 -100 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MPDB W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MNDB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MPOB W=7 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MNOB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 20 130 20 370 {lab=mB}
N 20 370 20 420 {lab=mB}
N -20 450 -20 370 {lab=mB}
N -20 370 20 370 {lab=mB}
N 180 450 180 370 {lab=mB}
N 180 370 20 370 {lab=mB}
N 220 130 220 250 {lab=oB}
N 220 250 220 420 {lab=oB}
N -200 100 -20 100 {lab=inn}
C {devices/lab_pin.sym} -200 100 0 0 {name=l32 sig_type=std_logic lab=inn}
N 180 100 180 40 {lab=inp}
N 180 40 -200 40 {lab=inp}
C {devices/lab_pin.sym} -200 40 0 0 {name=l33 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 370 0 0 {name=l34 sig_type=std_logic lab=mB}
C {devices/lab_pin.sym} 220 250 0 0 {name=l35 sig_type=std_logic lab=oB}
C {devices/lab_pin.sym} 540 250 0 0 {name=l36 sig_type=std_logic lab=xB}
T {leg: mirrors the Schmitt load, 1.5 um for about 17 uA, the only static current} -200 140 0 0 0.2 0.2 {}
T {7 um pull-up against the 4x mirror, equal pulls at sp = sn} 240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 100 0 0 {name=MOFFB W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 400 130 400 250 {lab=oB}
C {devices/lab_pin.sym} 400 100 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 100 0 1 {name=l38 sig_type=std_logic lab=en}
N 220 250 400 250 {lab=oB}
N 400 250 500 250 {lab=oB}
T {off: node at its rail} 420 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 100 0 0 {name=MP1B W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 520 450 0 0 {name=MN1B W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 100 500 250 {lab=oB}
N 500 250 500 450 {lab=oB}
N 540 130 540 250 {lab=xB}
N 540 250 540 420 {lab=xB}
T {buffer, 2/1 um for the predriver gates} 560 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=MNAB1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 0 {name=MNAB2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 330 0 0 {name=MNAB3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 720 450 0 0 {name=MNAB4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 740 130 740 200 {lab=gBp}
N 740 200 740 300 {lab=gBp}
N 900 130 900 200 {lab=gBp}
N 900 200 740 200 {lab=gBp}
N 740 360 740 420 {lab=nB}
C {devices/lab_pin.sym} 760 390 0 0 {name=l39 sig_type=std_logic lab=nB}
N 740 390 760 390 {lab=nB}
C {devices/lab_pin.sym} 860 100 0 1 {name=l40 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 700 450 0 1 {name=l41 sig_type=std_logic lab=en}
N 540 250 640 250 {lab=xB}
N 640 250 640 100 {lab=xB}
N 640 100 700 100 {lab=xB}
N 640 250 640 330 {lab=xB}
N 640 330 700 330 {lab=xB}
C {devices/lab_pin.sym} 740 200 0 0 {name=l42 sig_type=std_logic lab=gBp}
T {predriver nand, sets the output pull-up} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 100 0 0 {name=MNOB1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 220 0 0 {name=MNOB2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MNOB3 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1260 450 0 0 {name=MNOB4 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1120 130 1120 190 {lab=qB}
N 1120 160 1140 160 {lab=qB}
C {devices/lab_pin.sym} 1140 160 0 0 {name=l43 sig_type=std_logic lab=qB}
N 1120 250 1120 340 {lab=gBn}
N 1120 340 1120 420 {lab=gBn}
N 1120 340 1280 340 {lab=gBn}
N 1280 340 1280 420 {lab=gBn}
C {devices/lab_pin.sym} 1080 100 0 1 {name=l44 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1240 450 0 0 {name=l45 sig_type=std_logic lab=en_b}
N 640 250 1040 250 {lab=xB}
N 1040 250 1040 220 {lab=xB}
N 1040 220 1080 220 {lab=xB}
N 1040 250 1040 450 {lab=xB}
N 1040 450 1080 450 {lab=xB}
C {devices/lab_pin.sym} 1120 340 0 0 {name=l46 sig_type=std_logic lab=gBn}
T {predriver nor, sets the output pull-down} 1140 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MPFB W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=MNFB W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 900 200 1400 200 {lab=gBp}
N 1400 200 1400 100 {lab=gBp}
N 1400 100 1480 100 {lab=gBp}
N 1280 340 1420 340 {lab=gBn}
N 1420 340 1420 450 {lab=gBn}
N 1420 450 1480 450 {lab=gBn}
N 1520 130 1520 270 {lab=pwmn}
N 1520 270 1520 420 {lab=pwmn}
N 1520 270 1700 270 {lab=pwmn}
T {pwm to the VCO input, one gate load} 1540 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 100 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 100 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 100 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 740 100 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 100 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 100 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 220 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 450 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 450 0 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 450 0 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 330 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 740 450 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l62 sig_type=std_logic lab=vss}
N 20 70 20 0 {lab=vdd}
N 220 70 220 0 {lab=vdd}
N 400 70 400 0 {lab=vdd}
N 540 70 540 0 {lab=vdd}
N 740 70 740 0 {lab=vdd}
N 900 70 900 0 {lab=vdd}
N 1120 70 1120 0 {lab=vdd}
N 1520 70 1520 0 {lab=vdd}
N 20 0 220 0 {lab=vdd}
N 220 0 400 0 {lab=vdd}
N 400 0 540 0 {lab=vdd}
N 540 0 740 0 {lab=vdd}
N 740 0 900 0 {lab=vdd}
N 900 0 1120 0 {lab=vdd}
N 1120 0 1520 0 {lab=vdd}
N 20 480 20 600 {lab=vss}
N 220 480 220 600 {lab=vss}
N 540 480 540 600 {lab=vss}
N 740 480 740 600 {lab=vss}
N 1120 480 1120 600 {lab=vss}
N 1280 480 1280 600 {lab=vss}
N 1520 480 1520 600 {lab=vss}
N 20 600 220 600 {lab=vss}
N 220 600 540 600 {lab=vss}
N 540 600 740 600 {lab=vss}
N 740 600 1120 600 {lab=vss}
N 1120 600 1280 600 {lab=vss}
N 1280 600 1520 600 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 -250 0 0 {name=MNEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -500 -450 0 0 {name=MPEN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -480 -480 -480 -700 {lab=vdd}
N -480 -220 -480 -100 {lab=vss}
N -480 -700 20 -700 {lab=vdd}
N -480 -100 20 -100 {lab=vss}
N -480 -420 -480 -350 {lab=en_b}
N -480 -350 -480 -280 {lab=en_b}
N -480 -350 -400 -350 {lab=en_b}
C {devices/lab_pin.sym} -400 -350 0 1 {name=l63 sig_type=std_logic lab=en_b}
N -520 -450 -520 -350 {lab=en}
N -520 -350 -520 -250 {lab=en}
N -600 -350 -520 -350 {lab=en}
C {devices/lab_pin.sym} -480 -450 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -250 0 0 {name=l65 sig_type=std_logic lab=vss}
T {enable inverter} -460 -420 0 0 0.2 0.2 {}
N -700 -700 -480 -700 {lab=vdd}
N -700 -100 -480 -100 {lab=vss}
C {devices/lab_pin.sym} -20 0 0 1 {name=l66 sig_type=std_logic lab=vdd}
N -20 0 20 0 {lab=vdd}
C {devices/lab_pin.sym} -20 600 0 1 {name=l67 sig_type=std_logic lab=vss}
N -20 600 20 600 {lab=vss}
N -700 -640 -640 -640 {lab=inp}
C {devices/lab_pin.sym} -640 -640 0 0 {name=l68 sig_type=std_logic lab=inp}
N -700 -600 -640 -600 {lab=inn}
C {devices/lab_pin.sym} -640 -600 0 0 {name=l69 sig_type=std_logic lab=inn}
C {devices/iopin.sym} 2100 -760 0 1 {name=p8 lab=vfb}
C {devices/iopin.sym} 2100 -430 0 1 {name=p9 lab=fbp}
C {devices/iopin.sym} 2100 270 0 1 {name=p10 lab=fbn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -600 0 0 {name=MPQA W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=MNQA W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -600 0 0 {name=l70 sig_type=std_logic lab=gAp}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l71 sig_type=std_logic lab=gAn}
C {devices/lab_pin.sym} 1920 -600 0 1 {name=l72 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1920 -250 0 1 {name=l73 sig_type=std_logic lab=vss}
N 1920 -570 1920 -430 {lab=fbp}
N 1920 -430 1920 -280 {lab=fbp}
N 1920 -430 2100 -430 {lab=fbp}
N 1920 -630 1920 -760 {lab=vfb}
N 1920 -760 2100 -760 {lab=vfb}
N 1920 -220 1920 -100 {lab=vss}
N 1520 -100 1920 -100 {lab=vss}
T {feedback to Rfb from the vfb rail, own well on vfb; lvt, because the rail is under 1 V when cold} 1940 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 100 0 0 {name=MPQB W=16 L=0.35 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 450 0 0 {name=MNQB W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l74 sig_type=std_logic lab=gBp}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l75 sig_type=std_logic lab=gBn}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l76 sig_type=std_logic lab=vfb}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 20 0 1 {name=l78 sig_type=std_logic lab=vfb}
N 1920 130 1920 270 {lab=fbn}
N 1920 270 1920 420 {lab=fbn}
N 1920 270 2100 270 {lab=fbn}
N 1920 70 1920 20 {lab=vfb}
N 1920 480 1920 600 {lab=vss}
N 1520 600 1920 600 {lab=vss}
T {feedback to Rfb from the vfb rail, own well on vfb} 1940 40 0 0 0.2 0.2 {}
