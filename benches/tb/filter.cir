* HURLA filter testbench circuit: inputs at vdd/2 through the source resistance, feedback pins
* stepped from 0 to vdd at tstep with 100 ps edges, for tau and the input and feedback weights
.param hys=4 r1=4 ftest=0 diff=0 amp=0 tone=200k en0=0 ton=1n toff=1 tback=2 rsource=100 tstep=5n
.include supplies.sp

vfb fb 0 pwl(0 0 {tstep} 0 {tstep + 100p} {vdd})
xfilter inp inn fb 0 xp xn 0 hurla_filter
