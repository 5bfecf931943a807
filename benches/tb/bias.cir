* HURLA bias testbench circuit: the bias with the filter as the load of vfb, one feedback output
* high and the other low, at their operating point
.param hys=4 r1=4 ftest=0 diff=0 amp=0 tone=200k en0=1 ton=1n toff=1 tback=2 rsource=100
.include supplies.sp

xbias vdd 0 en nbias vfb hurla_bias
xfilter inp inn vfb 0 xp xn 0 hurla_filter
iprobe 0 vfb dc 0 ac 1
