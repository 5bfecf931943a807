v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -420 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -420 400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -420 -50 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -420 0 0 0 {name=p6 lab=inn}
C {devices/iopin.sym} 420 -200 0 1 {name=p4 lab=outp}
C {devices/iopin.sym} 420 -160 0 1 {name=p3 lab=outn}
C {devices/iopin.sym} -420 320 0 0 {name=p7 lab=nbias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -300 0 0 {name=MA1 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -120 -300 0 0 {name=MB1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -300 0 1 {name=MB2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 1 {name=MA2 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -50 0 0 {name=M1 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 1 {name=M2 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 80 0 0 {name=RDEG W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} -200 250 0 0 {name=MT1 W=12 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 1 {name=MT2 W=12 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -300 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -100 -300 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 100 -300 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -180 -50 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 250 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 250 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 80 0 1 {name=l9 sig_type=std_logic lab=vss}
N -280 -330 -280 -400 {lab=vdd}
N -100 -330 -100 -400 {lab=vdd}
N 100 -330 100 -400 {lab=vdd}
N 280 -330 280 -400 {lab=vdd}
N -280 -400 -100 -400 {lab=vdd}
N -100 -400 100 -400 {lab=vdd}
N 100 -400 280 -400 {lab=vdd}
N -420 -400 -280 -400 {lab=vdd}
N -180 280 -180 400 {lab=vss}
N 180 280 180 400 {lab=vss}
N -180 400 180 400 {lab=vss}
N -420 400 -180 400 {lab=vss}
N -280 -270 -280 -200 {lab=outn}
N -100 -270 -100 -200 {lab=outn}
N -280 -200 -100 -200 {lab=outn}
N -320 -300 -340 -300 {lab=outn}
N -340 -300 -340 -200 {lab=outn}
N -340 -200 -280 -200 {lab=outn}
N -180 -80 -180 -160 {lab=outn}
N -180 -160 -180 -200 {lab=outn}
N -100 -200 -60 -200 {lab=outn}
N -60 -200 -60 -240 {lab=outn}
N -60 -240 140 -240 {lab=outn}
N 140 -240 140 -300 {lab=outn}
N -180 -160 420 -160 {lab=outn}
N 100 -270 100 -200 {lab=outp}
N 180 -80 180 -200 {lab=outp}
N 280 -270 280 -200 {lab=outp}
N 100 -200 180 -200 {lab=outp}
N 180 -200 280 -200 {lab=outp}
N 320 -300 340 -300 {lab=outp}
N 340 -300 340 -200 {lab=outp}
N 340 -200 280 -200 {lab=outp}
N -140 -300 -140 -220 {lab=outp}
N -140 -220 60 -220 {lab=outp}
N 60 -220 60 -200 {lab=outp}
N 60 -200 100 -200 {lab=outp}
N 340 -200 420 -200 {lab=outp}
C {devices/lab_pin.sym} -180 50 0 1 {name=l10 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 180 110 0 0 {name=l11 sig_type=std_logic lab=srcp}
N -180 -20 -180 50 {lab=srcn}
N -180 50 -180 220 {lab=srcn}
N -180 50 0 50 {lab=srcn}
N 180 -20 180 110 {lab=srcp}
N 180 110 180 220 {lab=srcp}
N 180 110 0 110 {lab=srcp}
N -420 -50 -220 -50 {lab=inp}
N -420 0 240 0 {lab=inn}
N 240 0 240 -50 {lab=inn}
N 240 -50 220 -50 {lab=inn}
N -220 250 -220 320 {lab=nbias}
N 220 250 220 320 {lab=nbias}
N -220 320 220 320 {lab=nbias}
N -420 320 -220 320 {lab=nbias}
T {diode load A, lvt for headroom} -500 -330 0 0 0.2 0.2 {}
T {cross load B < A, sets the gain} -150 -370 0 0 0.2 0.2 {}
T {lvt pair, wide for low VGS, 100 mV headroom at ss_cold} -440 -110 0 0 0.2 0.2 {}
T {degeneration, gain near 1.3} 20 140 0 0 0.2 0.2 {}
T {tail half, two bias units, low Vdsat} -440 200 0 0 0.2 0.2 {}
