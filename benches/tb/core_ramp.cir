* HURLA core testbench circuit: bias and core, loaded by the filter, with the core's input driven
* straight from a slow differential ramp around vdd/2, for the Schmitt's trip points and for the
* core's balanced operating point (rampspan=0, en0=1)
.param hys=4 r1=4 ftest=0 diff=0 en0=0 ton=1n toff=1 tback=2 rsource=100
.param rampstart=20n ramptime=200n rampspan=0.3
.include supplies.sp

vramp ramp 0 pwl(0 {-rampspan / 2} {rampstart} {-rampspan / 2} {rampstart + ramptime} {rampspan / 2}
+ {rampstart + 2 * ramptime} {-rampspan / 2}) ac 1
bxp xp 0 v = {vdd / 2} + v(ramp) / 2
bxn xn 0 v = {vdd / 2} - v(ramp) / 2

xbias vdd 0 en nbias hurla_bias
xcore vdd 0 xp xn en hys_2 hys_1 hys_0 nbias pwmp pwmn hurla_asdm_core
xfilter inp inn pwmp pwmn xfp xfn 0 hurla_filter
