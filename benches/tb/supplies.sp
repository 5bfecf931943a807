* HURLA testbench sources shared by the circuits in this folder
* parameters: vdd, hys, r1, ftest (codes), diff (differential input, V), amp, tone, en0, ton, toff, tback (en, s)

vsupply vdd 0 dc {vdd}

* differential input around vdd/2, with a tone of amp (V peak, differential) at tone (Hz), through the source resistance
vinp inp_source 0 dc {vdd/2 + diff/2} sin({vdd/2 + diff/2} {amp/2} {tone})
vinn inn_source 0 dc {vdd/2 - diff/2} sin({vdd/2 - diff/2} {-amp/2} {tone})
rsinp inp_source inp {rsource}
rsinn inn_source inn {rsource}

* enable with 100 ps edges: up at ton, down at toff, up again at tback; en0 = 1 holds it up from the start
ven en_source 0 pwl(0 {en0 * vdd} {ton} {en0 * vdd} {ton + 100p} {vdd} {toff} {vdd} {toff + 100p} 0
+ {tback} 0 {tback + 100p} {vdd})
ren en_source en 100

* codes, held at the supply's level
vhys_2 hys_2 0 dc {vdd * floor(hys / 4)}
vhys_1 hys_1 0 dc {vdd * (floor(hys / 2) - 2 * floor(hys / 4))}
vhys_0 hys_0 0 dc {vdd * (hys - 2 * floor(hys / 2))}
vr1_2 r1_2 0 dc {vdd * floor(r1 / 4)}
vr1_1 r1_1 0 dc {vdd * (floor(r1 / 2) - 2 * floor(r1 / 4))}
vr1_0 r1_0 0 dc {vdd * (r1 - 2 * floor(r1 / 2))}
vftest_1 ftest_1 0 dc {vdd * floor(ftest / 2)}
vftest_0 ftest_0 0 dc {vdd * (ftest - 2 * floor(ftest / 2))}
