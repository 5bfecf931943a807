* HURLA converter testbench circuit with each block on its own supply, for the power breakdown;
* the blocks and wire estimates are those of the hurla and hurla_vco levels
.param hys=4 r1=4 ftest=0 diff=0 amp=0 tone=200k en0=0 ton=1n toff=1 tback=2 rsource=100
.include supplies.sp

vbias vdd_bias 0 dc {vdd}
vasdm vdd_asdm 0 dc {vdd}
vinput vdd_input 0 dc {vdd}
vring vdd_ring 0 dc {vdd}

xbias vdd_bias 0 en nbias vfb hurla_bias
xasdm vdd_asdm 0 vfb inp inn en hys_2 hys_1 hys_0 nbias pwmp pwmn hurla_asdm

* ring P follows pwmn
xinputp vdd_input 0 pwmn en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrlp hurla_vco_input
xringp vdd_ring 0 ctrlp en
+ php_0 php_1 php_2 php_3 php_4 php_5 php_6 php_7 php_8 php_9 php_10 php_11 php_12 php_13 php_14 hurla_ring
xinputn vdd_input 0 pwmp en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrln hurla_vco_input
xringn vdd_ring 0 ctrln en
+ phn_0 phn_1 phn_2 phn_3 phn_4 phn_5 phn_6 phn_7 phn_8 phn_9 phn_10 phn_11 phn_12 phn_13 phn_14 hurla_ring

* wire estimates
cwire_ctrlp ctrlp 0 5f
cwire_ctrln ctrln 0 5f
cwire_nbias nbias 0 2f
cwire_vfb vfb 0 3f
cwire_pwmp pwmp 0 4f
cwire_pwmn pwmn 0 4f

.include loads_p.sp
.include loads_n.sp
