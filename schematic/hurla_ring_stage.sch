v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -60 -300 220 -300 {}
N 220 -300 520 -300 {}
N 520 -300 720 -300 {}
N -60 300 220 300 {}
N 220 300 340 300 {}
N 340 300 520 300 {}
N 520 300 720 300 {}
N 40 -210 180 -210 {}
N 40 210 180 210 {}
N 40 0 100 0 {}
N 100 -90 100 0 {}
N 100 -90 180 -90 {}
N 100 0 100 90 {}
N 100 90 180 90 {}
N 220 -300 220 -240 {}
N 220 -180 220 -120 {}
N 220 -60 220 0 {}
N 220 0 220 60 {}
N 140 120 220 120 {}
N 140 180 220 180 {}
N 220 240 220 300 {}
N 220 0 300 0 {}
N 300 0 340 0 {}
N 340 0 400 0 {}
N 300 -40 300 0 {}
N 300 0 340 0 {}
N 340 0 340 120 {}
N 340 180 340 300 {}
N 400 -90 400 0 {}
N 400 -90 480 -90 {}
N 400 0 400 90 {}
N 400 90 480 90 {}
N 520 -300 520 -120 {}
N 520 120 520 300 {}
N 520 -60 520 0 {}
N 520 0 520 60 {}
N 520 0 600 0 {}
N 600 -90 600 0 {}
N 600 -90 680 -90 {}
N 600 0 600 90 {}
N 600 90 680 90 {}
N 720 -300 720 -120 {}
N 720 120 720 300 {}
N 720 -60 720 0 {}
N 720 0 720 60 {}
N 720 0 800 0 {}
C {devices/iopin.sym} -60 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -60 300 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} 40 -210 0 0 {name=p3 lab=pbias}
C {devices/iopin.sym} 40 210 0 0 {name=p4 lab=ctrl}
C {devices/iopin.sym} 40 0 0 0 {name=p5 lab=in}
C {devices/iopin.sym} 300 -40 0 1 {name=p6 lab=out}
C {devices/iopin.sym} 800 0 0 1 {name=p7 lab=ph}
C {devices/iopin.sym} 140 120 0 0 {name=p8 lab=source}
C {devices/iopin.sym} 140 180 0 0 {name=p9 lab=sink}
C {sky130_fd_pr/pfet_01v8.sym} 200 -210 0 0 {name=MSP W=3.5 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -210 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {standard-Vt PMOS starver: lvt PMOS mismatches about twice as much} 260 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -90 0 0 {name=MIP W=1.26 L=0.15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l2 sig_type=std_logic lab=vdd}
T {PMOS inverter in three 0.42 um fingers at L 0.15: as fast as one wide device and leaks like the narrow one} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 90 0 0 {name=MIN W=0.55 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 90 0 1 {name=l3 sig_type=std_logic lab=vss}
T {lvt NMOS inverter, so 400 MHz sits well below the unstarved limit} 260 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 210 0 0 {name=MSN W=1.64 L=0.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 210 0 1 {name=l4 sig_type=std_logic lab=vss}
T {standard-Vt NMOS starver at L 0.4, averaged over 15 stages; at L 0.3 Vth rises and f1 falls at ss} 260 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 150 0 0 {name=CW m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {ring node wire estimate} 380 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -90 0 0 {name=MPB1 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {small first buffer, slow ring edges} 560 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 90 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -90 0 0 {name=MPB2 W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -90 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {drives a flop pin and route} 760 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 90 0 0 {name=MNB2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 90 0 1 {name=l8 sig_type=std_logic lab=vss}
T {One ring stage: starved inverter, node wire estimate and phase buffer} -60 -420 0 0 0.3 0.3 {}
T {source and sink are joined outside, or through the enable device of the gated stage} -60 -380 0 0 0.2 0.2 {}
