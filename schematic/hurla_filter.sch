v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -20 -80 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 680 -80 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 520 -80 0 1 {name=p2 lab=fbp}
C {devices/iopin.sym} 1220 -80 0 1 {name=p5 lab=fbn}
C {devices/iopin.sym} 250 40 0 0 {name=p3 lab=xp}
C {devices/iopin.sym} 950 40 0 0 {name=p6 lab=xn}
C {devices/iopin.sym} -20 220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RINP W=0.69 L=82.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RFBP W=0.69 L=82.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 120 0 0 {name=CP model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 80 0 0 1 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 0 0 1 {name=l2 sig_type=std_logic lab=vss}
N -20 -80 100 -80 {lab=inp}
N 100 -80 100 -30 {lab=inp}
N 520 -80 400 -80 {lab=fbp}
N 400 -80 400 -30 {lab=fbp}
N 100 30 100 60 {lab=xp}
N 250 90 250 60 {lab=xp}
N 400 30 400 60 {lab=xp}
N 100 60 250 60 {lab=xp}
N 250 60 400 60 {lab=xp}
N 250 40 250 60 {lab=xp}
N 250 150 250 220 {lab=vss}
T {Rin 40 kohm, sets the input gain with Rfb} 120 -20 0 0 0.2 0.2 {}
T {Rfb 40 kohm, equal to Rin for a full-scale duty swing; 40 rather than 20 kohm halves the drive current} 420 -20 0 0 0.2 0.2 {}
T {C 2.9 pF MIM, tau = Rin Rfb C / (Rin + Rfb) about 58 ns: a long tau shrinks the loop delay's gain error, and 60 ns is the most the channel edge allows} 270 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RINN W=0.69 L=82.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RFBN W=0.69 L=82.6 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 950 120 0 0 {name=CN model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l4 sig_type=std_logic lab=vss}
N 680 -80 800 -80 {lab=inn}
N 800 -80 800 -30 {lab=inn}
N 1220 -80 1100 -80 {lab=fbn}
N 1100 -80 1100 -30 {lab=fbn}
N 800 30 800 60 {lab=xn}
N 950 90 950 60 {lab=xn}
N 1100 30 1100 60 {lab=xn}
N 800 60 950 60 {lab=xn}
N 950 60 1100 60 {lab=xn}
N 950 40 950 60 {lab=xn}
N 950 150 950 220 {lab=vss}
T {Rin 40 kohm, sets the input gain with Rfb} 820 -20 0 0 0.2 0.2 {}
T {Rfb 40 kohm, equal to Rin for a full-scale duty swing; 40 rather than 20 kohm halves the drive current} 1120 -20 0 0 0.2 0.2 {}
T {C 2.9 pF MIM, tau = Rin Rfb C / (Rin + Rfb) about 58 ns: a long tau shrinks the loop delay's gain error, and 60 ns is the most the channel edge allows} 970 110 0 0 0.2 0.2 {}
N -20 220 250 220 {lab=vss}
N 250 220 950 220 {lab=vss}
T {Passive loop filter, one RC node per side} -20 -200 0 0 0.2 0.2 {}
