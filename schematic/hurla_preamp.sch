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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=outn}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=srcn}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {lvt pair, low Vov for ss_cold headroom} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 lab=outp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 420 230 0 0 {name=l7 lab=srcp}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MT1 W=8 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 lab=srcn}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=nbias}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 lab=vss}
T {tail half, 2 units, low Vdsat} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MT2 W=8 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l13 lab=srcp}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RDEG W=0.69 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l17 lab=srcn}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l18 lab=srcp}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l19 lab=vss}
T {source degeneration, gain near 1.2} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=MA1 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l21 lab=outn}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l23 lab=vdd}
T {diode load A, lvt for headroom} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=MA2 W=8 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l25 lab=outp}
C {devices/lab_pin.sym} 20 480 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} 20 450 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 450 0 0 {name=MB1 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 380 450 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 420 480 0 0 {name=l30 lab=outn}
C {devices/lab_pin.sym} 420 450 0 0 {name=l31 lab=vdd}
T {cross load B < A, sets gain} 460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 450 0 0 {name=MB2 W=1 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 780 450 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 820 480 0 0 {name=l34 lab=outp}
C {devices/lab_pin.sym} 820 450 0 0 {name=l35 lab=vdd}
