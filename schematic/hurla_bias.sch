v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 20 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 40 0 0 {name=p3 lab=en}
C {devices/iopin.sym} -400 60 0 0 {name=p4 lab=nbias}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNen W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 lab=en_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 230 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 lab=vss}
T {enable inverter} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPen W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 230 0 0 {name=l7 lab=en_b}
C {devices/lab_pin.sym} 420 200 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 820 230 0 0 {name=l11 lab=top}
C {devices/lab_pin.sym} 820 200 0 0 {name=l12 lab=vdd}
T {supply switch, drop well under VGS} 860 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 200 0 0 {name=R1 W=0.69 L=124 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l13 lab=top}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l14 lab=nbias}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l15 lab=vss}
T {(Vdd - VGS)/R reference} 1260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MND W=8 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l16 lab=nbias}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l19 lab=vss}
T {mirror diode, same unit as the tails} 1660 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l21 lab=en_b}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l23 lab=vss}
T {holds nbias at vss when off} 2060 180 0 0 0.2 0.2 {}
