* Phase loads of ring P, the readout's port load and the route together: 12 fF on each of
* stages 1 to 14, which go to sampling flops, and 40 fF on stage 0, which also clocks the
* two 8-flop Johnson counters; the supply power figure assumes these loads
cload_php_0 php_0 0 40f
cload_php_1 php_1 0 12f
cload_php_2 php_2 0 12f
cload_php_3 php_3 0 12f
cload_php_4 php_4 0 12f
cload_php_5 php_5 0 12f
cload_php_6 php_6 0 12f
cload_php_7 php_7 0 12f
cload_php_8 php_8 0 12f
cload_php_9 php_9 0 12f
cload_php_10 php_10 0 12f
cload_php_11 php_11 0 12f
cload_php_12 php_12 0 12f
cload_php_13 php_13 0 12f
cload_php_14 php_14 0 12f
