* HURLA converter testbench circuit: bias, ASDM and both VCOs, phases loaded as the readout loads them
.param hys=4 r1=4 ftest=0 diff=0 amp=0 tone=200k en0=0 ton=1n toff=1 tback=2 rsource=100
.include supplies.sp

xhurla vdd 0 inp inn en hys_2 hys_1 hys_0 r1_2 r1_1 r1_0 ftest_1 ftest_0 pwmp pwmn
+ php_0 php_1 php_2 php_3 php_4 php_5 php_6 php_7 php_8 php_9 php_10 php_11 php_12 php_13 php_14
+ phn_0 phn_1 phn_2 phn_3 phn_4 phn_5 phn_6 phn_7 phn_8 phn_9 phn_10 phn_11 phn_12 phn_13 phn_14 hurla
.include loads_p.sp
.include loads_n.sp
