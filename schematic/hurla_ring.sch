v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -900 -100 -870 -100 {}
N -900 -100 -900 0 {}
N -900 0 -900 100 {}
N -900 100 -870 100 {}
N -960 0 -900 0 {}
N -830 -70 -830 0 {}
N -830 0 -830 70 {}
N -830 0 -780 0 {}
N -830 -400 -830 -130 {}
N -830 130 -830 400 {}
N -580 -400 -580 -360 {}
N -580 -300 -580 -270 {}
N -640 -270 -580 -270 {}
N -640 -330 -640 -270 {}
N -640 -330 -620 -330 {}
N -580 -270 -580 -200 {}
N -430 -400 -430 -360 {}
N -430 -300 -430 -200 {}
N -580 -200 -580 -130 {}
N -580 -70 -580 -30 {}
N -660 0 -620 0 {}
N -660 0 -660 300 {}
N -580 30 -580 400 {}
N -40 -400 -40 -100 {}
N 20 -200 20 -100 {}
N 60 -150 60 -100 {}
N -60 100 -60 400 {}
N -20 100 -20 300 {}
N 40 100 40 130 {}
N 40 130 70 130 {}
N 70 100 70 130 {}
N 100 0 150 0 {}
N 150 0 250 0 {}
N 250 0 300 0 {}
N 150 0 150 50 {}
N 150 110 150 400 {}
N 360 -400 360 -100 {}
N 420 -200 420 -100 {}
N 460 -150 460 -100 {}
N 340 100 340 400 {}
N 380 100 380 300 {}
N 440 100 440 130 {}
N 440 130 470 130 {}
N 470 100 470 130 {}
N 500 0 550 0 {}
N 550 0 650 0 {}
N 650 0 700 0 {}
N 550 -50 550 0 {}
N 550 -400 550 -110 {}
N 760 -400 760 -100 {}
N 820 -200 820 -100 {}
N 860 -150 860 -100 {}
N 740 100 740 400 {}
N 780 100 780 300 {}
N 840 100 840 130 {}
N 840 130 870 130 {}
N 870 100 870 130 {}
N 900 0 950 0 {}
N 950 0 1050 0 {}
N 1050 0 1100 0 {}
N 950 0 950 50 {}
N 950 110 950 400 {}
N 1160 -400 1160 -100 {}
N 1220 -200 1220 -100 {}
N 1260 -150 1260 -100 {}
N 1140 100 1140 400 {}
N 1180 100 1180 300 {}
N 1240 100 1240 130 {}
N 1240 130 1270 130 {}
N 1270 100 1270 130 {}
N 1300 0 1350 0 {}
N 1350 0 1450 0 {}
N 1450 0 1500 0 {}
N 1350 -50 1350 0 {}
N 1350 -400 1350 -110 {}
N 1560 -400 1560 -100 {}
N 1620 -200 1620 -100 {}
N 1660 -150 1660 -100 {}
N 1540 100 1540 400 {}
N 1580 100 1580 300 {}
N 1640 100 1640 130 {}
N 1640 130 1670 130 {}
N 1670 100 1670 130 {}
N 1700 0 1750 0 {}
N 1750 0 1850 0 {}
N 1850 0 1900 0 {}
N 1750 0 1750 50 {}
N 1750 110 1750 400 {}
N 1960 -400 1960 -100 {}
N 2020 -200 2020 -100 {}
N 2060 -150 2060 -100 {}
N 1940 100 1940 400 {}
N 1980 100 1980 300 {}
N 2040 100 2040 130 {}
N 2040 130 2070 130 {}
N 2070 100 2070 130 {}
N 2100 0 2150 0 {}
N 2150 0 2250 0 {}
N 2250 0 2300 0 {}
N 2150 -50 2150 0 {}
N 2150 -400 2150 -110 {}
N 2360 -400 2360 -100 {}
N 2420 -200 2420 -100 {}
N 2460 -150 2460 -100 {}
N 2340 100 2340 400 {}
N 2380 100 2380 300 {}
N 2440 100 2440 130 {}
N 2440 130 2470 130 {}
N 2470 100 2470 130 {}
N 2500 0 2550 0 {}
N 2550 0 2650 0 {}
N 2650 0 2700 0 {}
N 2550 0 2550 50 {}
N 2550 110 2550 400 {}
N 2760 -400 2760 -100 {}
N 2820 -200 2820 -100 {}
N 2860 -150 2860 -100 {}
N 2740 100 2740 400 {}
N 2780 100 2780 300 {}
N 2840 100 2840 130 {}
N 2840 130 2870 130 {}
N 2870 100 2870 130 {}
N 2900 0 2950 0 {}
N 2950 0 3050 0 {}
N 3050 0 3100 0 {}
N 2950 -50 2950 0 {}
N 2950 -400 2950 -110 {}
N 3160 -400 3160 -100 {}
N 3220 -200 3220 -100 {}
N 3260 -150 3260 -100 {}
N 3140 100 3140 400 {}
N 3180 100 3180 300 {}
N 3240 100 3240 130 {}
N 3240 130 3270 130 {}
N 3270 100 3270 130 {}
N 3300 0 3350 0 {}
N 3350 0 3450 0 {}
N 3450 0 3500 0 {}
N 3350 0 3350 50 {}
N 3350 110 3350 400 {}
N 3560 -400 3560 -100 {}
N 3620 -200 3620 -100 {}
N 3660 -150 3660 -100 {}
N 3540 100 3540 400 {}
N 3580 100 3580 300 {}
N 3640 100 3640 130 {}
N 3640 130 3670 130 {}
N 3670 100 3670 130 {}
N 3700 0 3750 0 {}
N 3750 0 3850 0 {}
N 3850 0 3900 0 {}
N 3750 -50 3750 0 {}
N 3750 -400 3750 -110 {}
N 3960 -400 3960 -100 {}
N 4020 -200 4020 -100 {}
N 4060 -150 4060 -100 {}
N 3940 100 3940 400 {}
N 3980 100 3980 300 {}
N 4040 100 4040 130 {}
N 4040 130 4070 130 {}
N 4070 100 4070 130 {}
N 4100 0 4150 0 {}
N 4150 0 4250 0 {}
N 4250 0 4300 0 {}
N 4150 0 4150 50 {}
N 4150 110 4150 400 {}
N 4360 -400 4360 -100 {}
N 4420 -200 4420 -100 {}
N 4460 -150 4460 -100 {}
N 4340 100 4340 400 {}
N 4380 100 4380 300 {}
N 4440 100 4440 130 {}
N 4440 130 4470 130 {}
N 4470 100 4470 130 {}
N 4500 0 4550 0 {}
N 4550 0 4650 0 {}
N 4650 0 4700 0 {}
N 4550 -50 4550 0 {}
N 4550 -400 4550 -110 {}
N 4760 -400 4760 -100 {}
N 4820 -200 4820 -100 {}
N 4860 -150 4860 -100 {}
N 4740 100 4740 400 {}
N 4780 100 4780 300 {}
N 4840 100 4840 130 {}
N 4840 130 4870 130 {}
N 4870 100 4870 130 {}
N 4900 0 4950 0 {}
N 4950 0 5050 0 {}
N 5050 0 5100 0 {}
N 4950 0 4950 50 {}
N 4950 110 4950 400 {}
N 5160 -400 5160 -100 {}
N 5220 -200 5220 -100 {}
N 5260 -150 5260 -100 {}
N 5140 100 5140 400 {}
N 5180 100 5180 300 {}
N 5240 100 5240 130 {}
N 5240 130 5270 130 {}
N 5270 100 5270 130 {}
N 5300 0 5350 0 {}
N 5350 0 5450 0 {}
N 5450 0 5500 0 {}
N 5350 -50 5350 0 {}
N 5350 -400 5350 -110 {}
N 5560 -400 5560 -100 {}
N 5620 -200 5620 -100 {}
N 5660 -150 5660 -100 {}
N 5540 100 5540 400 {}
N 5580 100 5580 300 {}
N 5640 100 5640 160 {}
N 5640 220 5640 250 {}
N 5640 250 5690 250 {}
N 5690 130 5690 250 {}
N 5670 130 5690 130 {}
N 5670 100 5670 130 {}
N 5700 0 5750 0 {}
N 5750 0 5800 0 {}
N 5800 0 5800 460 {}
N -150 460 5800 460 {}
N -150 0 -150 460 {}
N -150 0 -100 0 {}
N 5750 -50 5750 0 {}
N 5750 -400 5750 -110 {}
N -960 -400 -830 -400 {}
N -830 -400 -580 -400 {}
N -580 -400 -430 -400 {}
N -430 -400 -40 -400 {}
N -40 -400 360 -400 {}
N 360 -400 550 -400 {}
N 550 -400 760 -400 {}
N 760 -400 1160 -400 {}
N 1160 -400 1350 -400 {}
N 1350 -400 1560 -400 {}
N 1560 -400 1960 -400 {}
N 1960 -400 2150 -400 {}
N 2150 -400 2360 -400 {}
N 2360 -400 2760 -400 {}
N 2760 -400 2950 -400 {}
N 2950 -400 3160 -400 {}
N 3160 -400 3560 -400 {}
N 3560 -400 3750 -400 {}
N 3750 -400 3960 -400 {}
N 3960 -400 4360 -400 {}
N 4360 -400 4550 -400 {}
N 4550 -400 4760 -400 {}
N 4760 -400 5160 -400 {}
N 5160 -400 5350 -400 {}
N 5350 -400 5560 -400 {}
N 5560 -400 5750 -400 {}
N -580 -200 -430 -200 {}
N -430 -200 20 -200 {}
N 20 -200 420 -200 {}
N 420 -200 820 -200 {}
N 820 -200 1220 -200 {}
N 1220 -200 1620 -200 {}
N 1620 -200 2020 -200 {}
N 2020 -200 2420 -200 {}
N 2420 -200 2820 -200 {}
N 2820 -200 3220 -200 {}
N 3220 -200 3620 -200 {}
N 3620 -200 4020 -200 {}
N 4020 -200 4420 -200 {}
N 4420 -200 4820 -200 {}
N 4820 -200 5220 -200 {}
N 5220 -200 5620 -200 {}
N -700 300 -660 300 {}
N -660 300 -20 300 {}
N -20 300 380 300 {}
N 380 300 780 300 {}
N 780 300 1180 300 {}
N 1180 300 1580 300 {}
N 1580 300 1980 300 {}
N 1980 300 2380 300 {}
N 2380 300 2780 300 {}
N 2780 300 3180 300 {}
N 3180 300 3580 300 {}
N 3580 300 3980 300 {}
N 3980 300 4380 300 {}
N 4380 300 4780 300 {}
N 4780 300 5180 300 {}
N 5180 300 5580 300 {}
N -960 400 -830 400 {}
N -830 400 -580 400 {}
N -580 400 -60 400 {}
N -60 400 150 400 {}
N 150 400 340 400 {}
N 340 400 740 400 {}
N 740 400 950 400 {}
N 950 400 1140 400 {}
N 1140 400 1540 400 {}
N 1540 400 1750 400 {}
N 1750 400 1940 400 {}
N 1940 400 2340 400 {}
N 2340 400 2550 400 {}
N 2550 400 2740 400 {}
N 2740 400 3140 400 {}
N 3140 400 3350 400 {}
N 3350 400 3540 400 {}
N 3540 400 3940 400 {}
N 3940 400 4150 400 {}
N 4150 400 4340 400 {}
N 4340 400 4740 400 {}
N 4740 400 4950 400 {}
N 4950 400 5140 400 {}
N 5140 400 5540 400 {}
C {devices/iopin.sym} -960 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -960 400 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -700 300 0 0 {name=p3 lab=ctrl}
C {devices/iopin.sym} -960 0 0 0 {name=p4 lab=en}
C {devices/iopin.sym} 60 -150 0 0 {name=p5 lab=ph_0}
C {devices/iopin.sym} 460 -150 0 0 {name=p6 lab=ph_1}
C {devices/iopin.sym} 860 -150 0 0 {name=p7 lab=ph_2}
C {devices/iopin.sym} 1260 -150 0 0 {name=p8 lab=ph_3}
C {devices/iopin.sym} 1660 -150 0 0 {name=p9 lab=ph_4}
C {devices/iopin.sym} 2060 -150 0 0 {name=p10 lab=ph_5}
C {devices/iopin.sym} 2460 -150 0 0 {name=p11 lab=ph_6}
C {devices/iopin.sym} 2860 -150 0 0 {name=p12 lab=ph_7}
C {devices/iopin.sym} 3260 -150 0 0 {name=p13 lab=ph_8}
C {devices/iopin.sym} 3660 -150 0 0 {name=p14 lab=ph_9}
C {devices/iopin.sym} 4060 -150 0 0 {name=p15 lab=ph_10}
C {devices/iopin.sym} 4460 -150 0 0 {name=p16 lab=ph_11}
C {devices/iopin.sym} 4860 -150 0 0 {name=p17 lab=ph_12}
C {devices/iopin.sym} 5260 -150 0 0 {name=p18 lab=ph_13}
C {devices/iopin.sym} 5660 -150 0 0 {name=p19 lab=ph_14}
C {sky130_fd_pr/pfet_01v8.sym} -850 -100 0 0 {name=MPENB W=0.84 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -830 -100 0 1 {name=l1 sig_type=std_logic lab=vdd}
T {Standard PMOS at L 0.18: at 0.15 they leak about 40 nA/um at ff_hot, 85 C} -790 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -850 100 0 0 {name=MNENB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -830 100 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 0 0 1 {name=l3 sig_type=std_logic lab=enb}
C {sky130_fd_pr/pfet_01v8.sym} -600 -330 0 0 {name=MPD W=18 L=2.63 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -330 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {standard-Vt PMOS diode, 47 um2, twice the current of the first cut for half the relative noise} -540 -350 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} -450 -330 0 0 {name=MPOFF W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -470 -330 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -430 -330 0 1 {name=l7 sig_type=std_logic lab=vdd}
T {parks pbias at vdd while en is low} -390 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -100 0 0 {name=MGEN_EN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l8 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l9 sig_type=std_logic lab=vss}
T {enable switch in the mirror leg, wide so it drops little} -540 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=MGEN W=8.4 L=3.8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {standard-Vt, 32 um2: its noise moves every stage at once, so it carries twice the first cut's current} -540 -20 0 0 0.2 0.2 {}
C {hurla_ring_stage.sym} 0 0 0 0 {name=x0}
C {devices/lab_pin.sym} 250 0 0 1 {name=l11 sig_type=std_logic lab=n0}
C {sky130_fd_pr/nfet_01v8.sym} 130 80 0 0 {name=MHOLD0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 110 80 0 0 {name=l12 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 150 80 0 1 {name=l13 sig_type=std_logic lab=vss}
T {hold low while en is low} 190 60 0 0 0.2 0.2 {}
C {hurla_ring_stage.sym} 400 0 0 0 {name=x1}
C {devices/lab_pin.sym} 650 0 0 1 {name=l14 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 530 -80 0 0 {name=MHOLD1 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 510 -80 0 0 {name=l15 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 550 -80 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {hold high while en is low} 590 -100 0 0 0.2 0.2 {}
C {hurla_ring_stage.sym} 800 0 0 0 {name=x2}
C {devices/lab_pin.sym} 1050 0 0 1 {name=l17 sig_type=std_logic lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 930 80 0 0 {name=MHOLD2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 910 80 0 0 {name=l18 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 950 80 0 1 {name=l19 sig_type=std_logic lab=vss}
C {hurla_ring_stage.sym} 1200 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1450 0 0 1 {name=l20 sig_type=std_logic lab=n3}
C {sky130_fd_pr/pfet_01v8.sym} 1330 -80 0 0 {name=MHOLD3 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1310 -80 0 0 {name=l21 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1350 -80 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {hurla_ring_stage.sym} 1600 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1850 0 0 1 {name=l23 sig_type=std_logic lab=n4}
C {sky130_fd_pr/nfet_01v8.sym} 1730 80 0 0 {name=MHOLD4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1710 80 0 0 {name=l24 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1750 80 0 1 {name=l25 sig_type=std_logic lab=vss}
C {hurla_ring_stage.sym} 2000 0 0 0 {name=x5}
C {devices/lab_pin.sym} 2250 0 0 1 {name=l26 sig_type=std_logic lab=n5}
C {sky130_fd_pr/pfet_01v8.sym} 2130 -80 0 0 {name=MHOLD5 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2110 -80 0 0 {name=l27 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2150 -80 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {hurla_ring_stage.sym} 2400 0 0 0 {name=x6}
C {devices/lab_pin.sym} 2650 0 0 1 {name=l29 sig_type=std_logic lab=n6}
C {sky130_fd_pr/nfet_01v8.sym} 2530 80 0 0 {name=MHOLD6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2510 80 0 0 {name=l30 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 2550 80 0 1 {name=l31 sig_type=std_logic lab=vss}
C {hurla_ring_stage.sym} 2800 0 0 0 {name=x7}
C {devices/lab_pin.sym} 3050 0 0 1 {name=l32 sig_type=std_logic lab=n7}
C {sky130_fd_pr/pfet_01v8.sym} 2930 -80 0 0 {name=MHOLD7 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2910 -80 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2950 -80 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {hurla_ring_stage.sym} 3200 0 0 0 {name=x8}
C {devices/lab_pin.sym} 3450 0 0 1 {name=l35 sig_type=std_logic lab=n8}
C {sky130_fd_pr/nfet_01v8.sym} 3330 80 0 0 {name=MHOLD8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3310 80 0 0 {name=l36 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3350 80 0 1 {name=l37 sig_type=std_logic lab=vss}
C {hurla_ring_stage.sym} 3600 0 0 0 {name=x9}
C {devices/lab_pin.sym} 3850 0 0 1 {name=l38 sig_type=std_logic lab=n9}
C {sky130_fd_pr/pfet_01v8.sym} 3730 -80 0 0 {name=MHOLD9 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3710 -80 0 0 {name=l39 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 3750 -80 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {hurla_ring_stage.sym} 4000 0 0 0 {name=x10}
C {devices/lab_pin.sym} 4250 0 0 1 {name=l41 sig_type=std_logic lab=n10}
C {sky130_fd_pr/nfet_01v8.sym} 4130 80 0 0 {name=MHOLD10 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4110 80 0 0 {name=l42 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4150 80 0 1 {name=l43 sig_type=std_logic lab=vss}
C {hurla_ring_stage.sym} 4400 0 0 0 {name=x11}
C {devices/lab_pin.sym} 4650 0 0 1 {name=l44 sig_type=std_logic lab=n11}
C {sky130_fd_pr/pfet_01v8.sym} 4530 -80 0 0 {name=MHOLD11 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4510 -80 0 0 {name=l45 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 4550 -80 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {hurla_ring_stage.sym} 4800 0 0 0 {name=x12}
C {devices/lab_pin.sym} 5050 0 0 1 {name=l47 sig_type=std_logic lab=n12}
C {sky130_fd_pr/nfet_01v8.sym} 4930 80 0 0 {name=MHOLD12 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4910 80 0 0 {name=l48 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4950 80 0 1 {name=l49 sig_type=std_logic lab=vss}
C {hurla_ring_stage.sym} 5200 0 0 0 {name=x13}
C {devices/lab_pin.sym} 5450 0 0 1 {name=l50 sig_type=std_logic lab=n13}
C {sky130_fd_pr/pfet_01v8.sym} 5330 -80 0 0 {name=MHOLD13 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5310 -80 0 0 {name=l51 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5350 -80 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {hurla_ring_stage.sym} 5600 0 0 0 {name=x14}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5620 190 0 0 {name=MEN14 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5600 190 0 0 {name=l53 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5640 190 0 1 {name=l54 sig_type=std_logic lab=vss}
T {gated stage: en low stops the ring with stage 0 low} 5680 170 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 5800 0 0 1 {name=l55 sig_type=std_logic lab=n14}
C {sky130_fd_pr/pfet_01v8.sym} 5730 -80 0 0 {name=MHOLD14 W=0.42 L=0.18 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5710 -80 0 0 {name=l56 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 5750 -80 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {15 starved stages; stage 14 is gated by en and every node rests at a rail while en is low} -960 -560 0 0 0.3 0.3 {}
