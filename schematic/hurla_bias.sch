v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -2000 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -2000 400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -1900 -200 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 800 40 0 1 {name=p4 lab=nbias}
C {devices/iopin.sym} 2000 -480 0 1 {name=p5 lab=vfb}
N -2000 -800 2460 -800 {lab=vdd}
N -2000 400 2460 400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1780 -260 0 0 {name=MPEN W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1760 -290 -1760 -800 {lab=vdd}
C {devices/lab_pin.sym} -1760 -260 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1780 -140 0 0 {name=MNEN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1760 -110 -1760 400 {lab=vss}
C {devices/lab_pin.sym} -1760 -140 0 0 {name=l2 sig_type=std_logic lab=vss}
N -1800 -260 -1800 -140 {lab=en}
N -1900 -200 -1800 -200 {lab=en}
N -1760 -230 -1760 -170 {lab=en_b}
N -1760 -200 -1700 -200 {lab=en_b}
C {devices/lab_pin.sym} -1700 -200 0 0 {name=l3 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -560 0 0 {name=MS2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -1380 -590 -1380 -800 {lab=vdd}
C {devices/lab_pin.sym} -1380 -560 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1420 -560 0 1 {name=l5 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -300 0 0 {name=MS1 W=16 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1380 -270 -1380 400 {lab=vss}
C {devices/lab_pin.sym} -1380 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1420 -300 0 1 {name=l7 sig_type=std_logic lab=g1}
N -1380 -530 -1380 -330 {lab=k}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -560 0 0 {name=MS3E W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1140 -590 -1140 -800 {lab=vdd}
C {devices/lab_pin.sym} -1140 -560 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1180 -560 0 1 {name=l9 sig_type=std_logic lab=en}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -440 0 0 {name=MS3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1140 -440 0 0 {name=l10 sig_type=std_logic lab=vss}
N -1140 -530 -1140 -470 {lab=ms3}
N -1380 -440 -1180 -440 {lab=k}
N -1140 -410 -1140 -380 {lab=g1}
C {devices/lab_pin.sym} -1140 -380 0 0 {name=l11 sig_type=std_logic lab=g1}
N -1300 -440 -1300 -120 {lab=k}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -240 0 0 {name=MS4 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1140 -240 0 0 {name=l12 sig_type=std_logic lab=vss}
N -1300 -240 -1180 -240 {lab=k}
N -1140 -270 -1140 -300 {lab=pcas}
C {devices/lab_pin.sym} -1140 -300 0 0 {name=l13 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/nfet_01v8.sym} -1160 -120 0 0 {name=MS5 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1140 -120 0 0 {name=l14 sig_type=std_logic lab=vss}
N -1300 -120 -1180 -120 {lab=k}
N -1140 -150 -1080 -150 {lab=pp}
C {devices/lab_pin.sym} -1080 -150 0 0 {name=l15 sig_type=std_logic lab=pp}
C {sky130_fd_pr/nfet_01v8.sym} -1020 20 0 0 {name=MS4E W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -1000 50 -1000 400 {lab=vss}
C {devices/lab_pin.sym} -1000 20 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1040 20 0 1 {name=l17 sig_type=std_logic lab=en}
N -1140 -210 -1000 -210 {lab=ms4}
N -1000 -210 -1000 -10 {lab=ms4}
N -1140 -90 -1140 -60 {lab=ms4}
N -1140 -60 -1000 -60 {lab=ms4}
C {devices/lab_pin.sym} -1380 -440 0 1 {name=l18 sig_type=std_logic lab=k}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -680 -720 0 1 {name=M4 W=8 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -700 -750 -700 -800 {lab=vdd}
C {devices/lab_pin.sym} -700 -720 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -720 0 0 {name=M3 W=8 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -580 -750 -580 -800 {lab=vdd}
C {devices/lab_pin.sym} -580 -720 0 0 {name=l20 sig_type=std_logic lab=vdd}
N -660 -720 -620 -720 {lab=pp}
N -640 -720 -640 -660 {lab=pp}
N -640 -660 -700 -660 {lab=pp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -620 0 0 {name=M3C W=16 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -620 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -620 -620 0 1 {name=l22 sig_type=std_logic lab=pcas}
N -580 -690 -580 -650 {lab=a3}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -680 80 0 1 {name=M2C W=16 L=0.9 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} -700 80 0 1 {name=l23 sig_type=std_logic lab=vss}
N -700 -690 -700 50 {lab=pp}
C {sky130_fd_pr/nfet_01v8.sym} -680 200 0 1 {name=M2 W=256 L=0.5 nf=64 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -700 200 0 1 {name=l24 sig_type=std_logic lab=vss}
N -700 110 -700 170 {lab=d2}
C {sky130_fd_pr/nfet_01v8.sym} -600 200 0 0 {name=M1 W=32 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
N -580 230 -580 400 {lab=vss}
C {devices/lab_pin.sym} -580 200 0 0 {name=l25 sig_type=std_logic lab=vss}
N -580 -590 -580 170 {lab=g1}
N -660 200 -620 200 {lab=g1}
N -640 200 -640 140 {lab=g1}
N -640 140 -580 140 {lab=g1}
N -660 80 -580 80 {lab=g1}
C {sky130_fd_pr/res_high_po.sym} -700 300 0 0 {name=RP W=0.35 L=17.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -720 300 0 1 {name=l26 sig_type=std_logic lab=vss}
N -700 230 -700 270 {lab=s2}
N -700 330 -700 400 {lab=vss}
N -700 -460 -760 -460 {lab=pp}
C {devices/lab_pin.sym} -760 -460 0 1 {name=l27 sig_type=std_logic lab=pp}
N -580 -560 -540 -560 {lab=g1}
C {devices/lab_pin.sym} -540 -560 0 0 {name=l28 sig_type=std_logic lab=g1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -720 0 0 {name=MPBA W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -460 -750 -460 -800 {lab=vdd}
C {devices/lab_pin.sym} -460 -720 0 0 {name=l29 sig_type=std_logic lab=vdd}
N -500 -720 -500 -680 {lab=pb1}
N -500 -680 -460 -680 {lab=pb1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -480 -620 0 0 {name=MPBB W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -460 -620 0 0 {name=l30 sig_type=std_logic lab=vdd}
N -460 -690 -460 -650 {lab=pb1}
N -500 -620 -500 -580 {lab=pcas}
N -500 -580 -460 -580 {lab=pcas}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -480 80 0 0 {name=MBC W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} -460 80 0 0 {name=l31 sig_type=std_logic lab=vss}
N -460 -590 -460 50 {lab=pcas}
N -580 80 -500 80 {lab=g1}
C {sky130_fd_pr/nfet_01v8.sym} -480 200 0 0 {name=MB W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -460 230 -460 400 {lab=vss}
C {devices/lab_pin.sym} -460 200 0 0 {name=l32 sig_type=std_logic lab=vss}
N -460 110 -460 170 {lab=db}
N -500 200 -500 140 {lab=g1}
N -500 140 -580 140 {lab=g1}
N -460 -440 -420 -440 {lab=pcas}
C {devices/lab_pin.sym} -420 -440 0 0 {name=l33 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/pfet_01v8.sym} -800 -580 0 0 {name=MOFFPP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -780 -610 -780 -800 {lab=vdd}
C {devices/lab_pin.sym} -780 -580 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -820 -580 0 1 {name=l35 sig_type=std_logic lab=en}
N -780 -550 -780 -520 {lab=pp}
N -780 -520 -700 -520 {lab=pp}
C {sky130_fd_pr/pfet_01v8.sym} -380 -540 0 0 {name=MOFFPC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -360 -570 -360 -800 {lab=vdd}
C {devices/lab_pin.sym} -360 -540 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -400 -540 0 1 {name=l37 sig_type=std_logic lab=en}
N -360 -510 -360 -480 {lab=pcas}
N -360 -480 -460 -480 {lab=pcas}
C {sky130_fd_pr/nfet_01v8.sym} -520 -100 0 0 {name=MOFFG1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -500 -100 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -540 -100 0 1 {name=l39 sig_type=std_logic lab=en_b}
N -500 -130 -500 -160 {lab=g1}
N -500 -160 -580 -160 {lab=g1}
N -500 -70 -500 -40 {lab=vss}
C {devices/lab_pin.sym} -500 -40 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -720 0 0 {name=MPX W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -180 -750 -180 -800 {lab=vdd}
C {devices/lab_pin.sym} -180 -720 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -720 0 1 {name=l42 sig_type=std_logic lab=pp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 -620 0 0 {name=MPXC W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -180 -620 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -220 -620 0 1 {name=l44 sig_type=std_logic lab=pcas}
N -180 -690 -180 -650 {lab=ax}
C {sky130_fd_pr/nfet_01v8.sym} -200 200 0 1 {name=M5 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -220 230 -220 400 {lab=vss}
C {devices/lab_pin.sym} -220 200 0 1 {name=l45 sig_type=std_logic lab=vss}
N -180 -590 -180 140 {lab=y}
N -180 140 -220 140 {lab=y}
N -220 140 -220 170 {lab=y}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -60 80 0 0 {name=M6 W=4 L=0.6 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} -40 80 0 0 {name=l46 sig_type=std_logic lab=vss}
N -180 80 -80 80 {lab=y}
C {sky130_fd_pr/res_high_po.sym} -40 260 0 0 {name=RC W=0.35 L=373.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -60 260 0 1 {name=l47 sig_type=std_logic lab=vss}
N -40 290 -40 400 {lab=vss}
N -40 110 -40 230 {lab=s6}
N -180 200 -40 200 {lab=s6}
C {sky130_fd_pr/nfet_01v8.sym} -60 -40 0 0 {name=MS6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -80 -40 0 1 {name=l49 sig_type=std_logic lab=en}
N -40 -10 -40 50 {lab=d6}
C {sky130_fd_pr/nfet_01v8.sym} -300 -40 0 0 {name=MOFFY W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -280 -10 -280 400 {lab=vss}
C {devices/lab_pin.sym} -280 -40 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -320 -40 0 1 {name=l51 sig_type=std_logic lab=en_b}
N -280 -70 -280 -100 {lab=y}
N -280 -100 -180 -100 {lab=y}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -720 0 1 {name=M8 W=4 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 140 -750 140 -800 {lab=vdd}
C {devices/lab_pin.sym} 140 -720 0 1 {name=l52 sig_type=std_logic lab=vdd}
N 180 -720 200 -720 {lab=pf}
N 200 -720 200 -660 {lab=pf}
N 200 -660 140 -660 {lab=pf}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 120 80 0 0 {name=M9C W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 140 80 0 0 {name=l53 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 80 0 1 {name=l54 sig_type=std_logic lab=g1}
N 140 -690 140 50 {lab=pf}
C {sky130_fd_pr/nfet_01v8.sym} 120 200 0 0 {name=M9 W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
N 140 230 140 400 {lab=vss}
C {devices/lab_pin.sym} 140 200 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 200 0 1 {name=l56 sig_type=std_logic lab=g1}
N 140 110 140 170 {lab=d9}
N -40 -70 -40 -120 {lab=pf}
N -40 -120 140 -120 {lab=pf}
C {sky130_fd_pr/pfet_01v8.sym} 260 -580 0 0 {name=MOFFPF W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 280 -610 280 -800 {lab=vdd}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 -580 0 1 {name=l58 sig_type=std_logic lab=en}
N 280 -550 280 -520 {lab=pf}
N 280 -520 140 -520 {lab=pf}
N 140 -300 180 -300 {lab=pf}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l59 sig_type=std_logic lab=pf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -720 0 0 {name=MO W=32 L=1 nf=32 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 500 -750 500 -800 {lab=vdd}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -720 0 1 {name=l61 sig_type=std_logic lab=pf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -620 0 0 {name=MOC W=16 L=0.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 -620 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 460 -620 0 1 {name=l63 sig_type=std_logic lab=pcas}
N 500 -690 500 -650 {lab=ao}
C {sky130_fd_pr/nfet_01v8.sym} 480 -100 0 0 {name=MSWO W=8 L=0.5 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 -100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l65 sig_type=std_logic lab=en}
N 500 -590 500 -130 {lab=oc}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MND1 W=12 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 500 230 500 400 {lab=vss}
C {devices/lab_pin.sym} 500 200 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MND2 W=12 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 230 620 400 {lab=vss}
C {devices/lab_pin.sym} 620 200 0 0 {name=l67 sig_type=std_logic lab=vss}
N 500 -70 500 170 {lab=nbias}
N 460 200 440 200 {lab=nbias}
N 440 200 440 140 {lab=nbias}
N 440 140 500 140 {lab=nbias}
N 620 170 620 140 {lab=nbias}
N 620 140 500 140 {lab=nbias}
N 580 200 560 200 {lab=nbias}
N 560 200 560 140 {lab=nbias}
N 500 40 800 40 {lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 680 140 0 0 {name=MOFFNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 700 170 700 400 {lab=vss}
C {devices/lab_pin.sym} 700 140 0 0 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 140 0 1 {name=l69 sig_type=std_logic lab=en_b}
N 700 110 700 40 {lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -720 0 0 {name=MRA W=3 L=1 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1000 -750 1000 -800 {lab=vdd}
C {devices/lab_pin.sym} 1000 -720 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -720 0 1 {name=l71 sig_type=std_logic lab=pp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -620 0 0 {name=MRAC W=6 L=0.5 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -620 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 960 -620 0 1 {name=l73 sig_type=std_logic lab=pcas}
N 1000 -690 1000 -650 {lab=ara}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -720 0 0 {name=MRB W=2 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1140 -750 1140 -800 {lab=vdd}
C {devices/lab_pin.sym} 1140 -720 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -720 0 1 {name=l75 sig_type=std_logic lab=pf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -620 0 0 {name=MRBC W=4 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -620 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 -620 0 1 {name=l77 sig_type=std_logic lab=pcas}
N 1140 -690 1140 -650 {lab=arb}
N 1000 -590 1000 -540 {lab=vref}
N 1000 -540 1140 -540 {lab=vref}
N 1140 -540 1140 -590 {lab=vref}
C {sky130_fd_pr/res_high_po.sym} 1000 -380 0 0 {name=RREF W=0.35 L=303.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 980 -380 0 1 {name=l78 sig_type=std_logic lab=vss}
N 1000 -540 1000 -410 {lab=vref}
N 1000 -350 1000 400 {lab=vss}
N 1140 -540 1180 -540 {lab=vref}
C {devices/lab_pin.sym} 1180 -540 0 0 {name=l79 sig_type=std_logic lab=vref}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -720 0 1 {name=ML1 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1380 -750 1380 -800 {lab=vdd}
C {devices/lab_pin.sym} 1380 -720 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -720 0 0 {name=ML2 W=2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N 1520 -750 1520 -800 {lab=vdd}
C {devices/lab_pin.sym} 1520 -720 0 0 {name=l81 sig_type=std_logic lab=vdd}
N 1420 -720 1480 -720 {lab=oa}
N 1440 -720 1440 -660 {lab=oa}
N 1440 -660 1380 -660 {lab=oa}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -300 0 0 {name=MIP W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -300 0 1 {name=l83 sig_type=std_logic lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -300 0 1 {name=MIN W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -300 0 1 {name=l84 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1560 -300 0 0 {name=l85 sig_type=std_logic lab=fb}
N 1380 -690 1380 -330 {lab=oa}
N 1520 -690 1520 -330 {lab=gate}
N 1380 -270 1380 -240 {lab=tail}
N 1380 -240 1520 -240 {lab=tail}
N 1520 -240 1520 -270 {lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1430 -140 0 0 {name=MT W=12 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X}
N 1450 -110 1450 400 {lab=vss}
C {devices/lab_pin.sym} 1450 -140 0 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1410 -140 0 1 {name=l87 sig_type=std_logic lab=g1}
N 1450 -240 1450 -170 {lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -460 0 0 {name=MOFFOA W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1280 -490 1280 -800 {lab=vdd}
C {devices/lab_pin.sym} 1280 -460 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1240 -460 0 1 {name=l89 sig_type=std_logic lab=en}
N 1280 -430 1280 -400 {lab=oa}
N 1280 -400 1380 -400 {lab=oa}
N 1520 -600 1860 -600 {lab=gate}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -540 0 0 {name=CG model=cap_mim_m3_1 W=6.4 L=6.4 MF=1 spiceprefix=X}
N 1600 -600 1600 -570 {lab=gate}
N 1600 -510 1600 -490 {lab=vss}
C {devices/lab_pin.sym} 1600 -490 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -500 0 0 {name=MOFFG W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -500 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1660 -500 0 1 {name=l92 sig_type=std_logic lab=k}
N 1700 -530 1700 -600 {lab=gate}
N 1700 -470 1700 -450 {lab=vss}
C {devices/lab_pin.sym} 1700 -450 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -720 0 0 {name=MHEAD W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
N 1900 -750 1900 -800 {lab=vdd}
C {devices/lab_pin.sym} 1900 -720 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1860 -720 0 1 {name=l95 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1880 -600 0 0 {name=MNAT W=40 L=0.5 nf=4 mult=1 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1900 -600 0 0 {name=l96 sig_type=std_logic lab=vss}
N 1900 -690 1900 -630 {lab=vdn}
C {sky130_fd_pr/nfet_01v8.sym} 1880 120 0 0 {name=MSINK W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1900 150 1900 400 {lab=vss}
C {devices/lab_pin.sym} 1900 120 0 0 {name=l97 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 120 0 1 {name=l98 sig_type=std_logic lab=nbias}
N 1900 -570 1900 90 {lab=vfb}
N 1900 -480 2000 -480 {lab=vfb}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -100 0 0 {name=MOFFV W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1740 -100 0 1 {name=l100 sig_type=std_logic lab=en_b}
N 1780 -130 1780 -160 {lab=vfb}
N 1780 -160 1900 -160 {lab=vfb}
N 1780 -70 1780 -50 {lab=vss}
C {devices/lab_pin.sym} 1780 -50 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2020 240 0 0 {name=MCD W=20 L=8 nf=1 mult=5 model=nfet_01v8 spiceprefix=X}
N 1940 -20 1940 240 {lab=vfb}
N 1940 240 2000 240 {lab=vfb}
N 2040 210 2040 400 {lab=vss}
T {MCD is 6.8 pF of gate oxide
in inversion: it holds vfb within
a few mV through each feedback
edge, where CD alone lets it
dip 50 mV and recover in ns} 1780 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1980 40 0 0 {name=CD model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
N 1900 -20 1980 -20 {lab=vfb}
N 1980 -20 1980 10 {lab=vfb}
N 1980 70 1980 400 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 -300 0 0 {name=R1 W=0.35 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 -300 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 -300 0 0 {name=CFF model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
N 1900 -360 2240 -360 {lab=vfb}
N 2240 -360 2240 -330 {lab=vfb}
N 2100 -360 2100 -330 {lab=vfb}
N 2100 -270 2100 -240 {lab=fb}
N 2100 -240 2300 -240 {lab=fb}
N 2240 -270 2240 -240 {lab=fb}
C {devices/lab_pin.sym} 2300 -240 0 0 {name=l103 sig_type=std_logic lab=fb}
C {sky130_fd_pr/res_high_po.sym} 2100 -160 0 0 {name=R2 W=0.35 L=516 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2080 -160 0 1 {name=l104 sig_type=std_logic lab=vss}
N 2100 -240 2100 -190 {lab=fb}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -40 0 0 {name=MSR2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2100 -10 2100 400 {lab=vss}
C {devices/lab_pin.sym} 2100 -40 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2060 -40 0 1 {name=l106 sig_type=std_logic lab=en}
N 2100 -130 2100 -70 {lab=r2b}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -340 0 0 {name=MSR3 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2380 -370 2380 -800 {lab=vdd}
C {devices/lab_pin.sym} 2380 -340 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 -340 0 1 {name=l108 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/res_high_po.sym} 2380 -200 0 0 {name=R3 W=0.35 L=1250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2360 -200 0 1 {name=l109 sig_type=std_logic lab=vss}
N 2380 -310 2380 -230 {lab=r3t}
N 2380 -170 2380 -150 {lab=fb}
N 2380 -150 2300 -150 {lab=fb}
N 2300 -150 2300 -240 {lab=fb}
N -180 -160 -220 -160 {lab=y}
C {devices/lab_pin.sym} -220 -160 0 1 {name=l110 sig_type=std_logic lab=y}
N -40 220 0 220 {lab=s6}
C {devices/lab_pin.sym} 0 220 0 0 {name=l111 sig_type=std_logic lab=s6}
N 1520 -420 1560 -420 {lab=gate}
C {devices/lab_pin.sym} 1560 -420 0 0 {name=l112 sig_type=std_logic lab=gate}
N 1380 -520 1420 -520 {lab=oa}
C {devices/lab_pin.sym} 1420 -520 0 0 {name=l113 sig_type=std_logic lab=oa}
N 1450 -220 1490 -220 {lab=tail}
C {devices/lab_pin.sym} 1490 -220 0 0 {name=l114 sig_type=std_logic lab=tail}
N 1900 -660 1940 -660 {lab=vdn}
C {devices/lab_pin.sym} 1940 -660 0 0 {name=l115 sig_type=std_logic lab=vdn}
T {enable} -1900 -880 0 0 0.4 0.4 {}
T {start-up} -1440 -880 0 0 0.4 0.4 {}
T {ptat core, cascode bias} -820 -880 0 0 0.4 0.4 {}
T {ctat} -300 -880 0 0 0.4 0.4 {}
T {sum line} 100 -880 0 0 0.4 0.4 {}
T {tail reference} 420 -880 0 0 0.4 0.4 {}
T {vfb reference} 940 -880 0 0 0.4 0.4 {}
T {error amplifier} 1320 -880 0 0 0.4 0.4 {}
T {follower, divider, decoupling} 1820 -880 0 0 0.4 0.4 {}
T {k is high while g1 is low. vref turns
MS2 off once the cell runs, so it draws
no current then. L=8 keeps MS2
weaker than MS1 (W=16)} -1740 -720 0 0 0.2 0.2 {}
T {MS3 kicks g1, MS4 pulls pcas and
MS5 pulls pp. L=4 and L=8 limit
the overdrive that vref and vfb
must recover from} -1100 -700 0 0 0.2 0.2 {}
T {while en is low the MOFF devices pull
every line to its rail, and MS3E, MS4E,
MS6, MSWO, MSR2, MSR3 and MHEAD open
the current paths} -1740 120 0 0 0.2 0.2 {}
T {pp and pf use 1 um fingers
at L=1, so each ratio is
a count of fingers} -1000 -420 0 0 0.2 0.2 {}
T {M2 is 8 x M1, in weak inversion.
Ip = n VT ln8 / RP, 3.8 uA at tt,
four copy units: the current halves
the core's noise on vfb} -980 150 0 0 0.2 0.2 {}
T {pcas sits one main VSG and
one cascode VSG below vdd,
so each copy works at the
VSD of its diode} -440 -420 0 0 0.2 0.2 {}
T {natives on g1 hold the
drains of M2, MB and M9
against vdd} -440 240 0 0 0.2 0.2 {}
T {MB is 4/0.5 on g1, Ip/8} -440 320 0 0 0.2 0.2 {}
T {MPX feeds Ip/8 to M5} -160 -560 0 0 0.2 0.2 {}
T {RC sets Ic} 0 250 0 0 0.2 0.2 {}
T {M8 carries Ic + Ip/4 (M9 = M1/4),
flat from -40 to 85 C} 160 -440 0 0 0.2 0.2 {}
T {MO is 8 x M8, 18.8 uA} 600 -720 0 0 0.2 0.2 {}
T {MOC 16/0.5 keeps the
pcas load small} 600 -620 0 0 0.2 0.2 {}
T {the lvt copies leak about
70 nA at ff and 85 C,
so MSWO cuts the branch} 600 -160 0 0 0.2 0.2 {}
T {MND1 and MND2 are 12/0.5,
the unit of every tail} 740 240 0 0 0.2 0.2 {}
T {3 fingers of pp and 2 of pf
set the temperature
coefficient of vfb, and
RREF sets V0} 1040 -330 0 0 0.2 0.2 {}
T {lvt 1/2 pair leaves MT
86 mV at ss and -40 C} 1560 -260 0 0 0.2 0.2 {}
T {MT is 12/0.5 on g1, 1.3 uA} 1500 -120 0 0 0.2 0.2 {}
T {CG 6.4 um (82 fF) puts the crossover
below the pole of MCD at vfb,
so vfb starts without ringing} 1640 -760 0 0 0.2 0.2 {}
T {MOFFG holds the gate
until k falls} 1640 -690 0 0 0.2 0.2 {}
T {native 40/0.5 runs near VGS = 0,
which leaves headroom at 1.62 V} 1960 -620 0 0 0.2 0.2 {}
T {MHEAD L=0.5 keeps the
off current in nA} 1960 -770 0 0 0.2 0.2 {}
T {CFF 4.5 um cancels the pole at fb} 1960 -440 0 0 0.2 0.2 {}
T {vfb = 2.48 fb - 0.43 vdd} 2120 -110 0 0 0.2 0.2 {}
T {CD 18 um MIM (0.66 pF)
holds the edge charge} 2120 50 0 0 0.2 0.2 {}
T {MSINK draws 3 uA, which
keeps the output pole up
at 8 uA of load} 2120 160 0 0 0.2 0.2 {}
