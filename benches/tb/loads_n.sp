* Phase loads of ring N as the readout gives them (see loads_p.sp)
cload_phn_0 phn_0 0 40f
cload_phn_1 phn_1 0 12f
cload_phn_2 phn_2 0 12f
cload_phn_3 phn_3 0 12f
cload_phn_4 phn_4 0 12f
cload_phn_5 phn_5 0 12f
cload_phn_6 phn_6 0 12f
cload_phn_7 phn_7 0 12f
cload_phn_8 phn_8 0 12f
cload_phn_9 phn_9 0 12f
cload_phn_10 phn_10 0 12f
cload_phn_11 phn_11 0 12f
cload_phn_12 phn_12 0 12f
cload_phn_13 phn_13 0 12f
cload_phn_14 phn_14 0 12f
