v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -350 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 250 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -50 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 700 60 0 1 {name=p4 lab=nbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPen W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MNen W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MPS W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 320 -100 0 0 {name=R1 W=0.69 L=124 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=MND W=12 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 500 150 0 1 {name=MNOFF W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -250 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 150 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 480 150 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l6 sig_type=std_logic lab=vss}
N 20 -280 20 -350 {lab=vdd}
N 320 -280 320 -350 {lab=vdd}
N 20 -350 320 -350 {lab=vdd}
N -200 -350 20 -350 {lab=vdd}
N 20 180 20 250 {lab=vss}
N 320 180 320 250 {lab=vss}
N 480 180 480 250 {lab=vss}
N 20 250 320 250 {lab=vss}
N 320 250 480 250 {lab=vss}
N -200 250 20 250 {lab=vss}
N -20 -250 -20 -50 {lab=en}
N -20 -50 -20 150 {lab=en}
N -200 -50 -20 -50 {lab=en}
N 20 -220 20 -50 {lab=en_b}
N 20 -50 20 120 {lab=en_b}
N 20 -50 200 -50 {lab=en_b}
N 200 -50 200 -250 {lab=en_b}
N 200 -250 280 -250 {lab=en_b}
N 200 -50 200 200 {lab=en_b}
N 200 200 560 200 {lab=en_b}
N 560 200 560 150 {lab=en_b}
N 560 150 520 150 {lab=en_b}
C {devices/lab_pin.sym} 200 -50 0 0 {name=l7 sig_type=std_logic lab=en_b}
N 320 -220 320 -130 {lab=top}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l8 sig_type=std_logic lab=top}
N 320 -70 320 60 {lab=nbias}
N 320 60 320 120 {lab=nbias}
N 280 150 260 150 {lab=nbias}
N 260 150 260 60 {lab=nbias}
N 260 60 320 60 {lab=nbias}
N 320 60 480 60 {lab=nbias}
N 480 60 480 120 {lab=nbias}
N 480 60 700 60 {lab=nbias}
T {enable inverter} -180 -190 0 0 0.2 0.2 {}
T {supply switch, drop well under VGS} 340 -280 0 0 0.2 0.2 {}
T {(Vdd - VGS)/R reference} 340 -120 0 0 0.2 0.2 {}
T {mirror diode, same unit as the tails, low Vdsat} 100 220 0 0 0.2 0.2 {}
T {holds nbias at vss when off} 540 110 0 0 0.2 0.2 {}
