v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=fbp}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=fbn}
C {devices/iopin.sym} -400 80 0 0 {name=p5 lab=xp}
C {devices/iopin.sym} -400 100 0 0 {name=p6 lab=xn}
C {devices/iopin.sym} -400 120 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=RINP W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 0 230 0 0 {name=l2 lab=xp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 lab=vss}
T {Rin 20 kohm} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RFBP W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l4 lab=fbp}
C {devices/lab_pin.sym} 400 230 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=vss}
T {Rfb 20 kohm} 460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=CP model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l7 lab=xp}
C {devices/lab_pin.sym} 800 230 0 0 {name=l8 lab=vss}
T {C, tau = Rin Rfb C / (Rin + Rfb)} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=RINN W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l10 lab=xn}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RFBN W=0.69 L=41.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l12 lab=fbn}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l13 lab=xn}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 200 0 0 {name=CN model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l15 lab=xn}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l16 lab=vss}
