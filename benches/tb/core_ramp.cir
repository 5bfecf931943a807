* HURLA core testbench circuit: bias and core, loaded by the filter, with the core's input driven
* straight from a slow differential ramp around the loop's common mode, for the Schmitt's trip points and for the
* core's balanced operating point (rampspan=0, en0=1)
.param hys=4 r1=4 ftest=0 diff=0 amp=0 tone=200k en0=0 ton=1n toff=1 tback=2 rsource=100
.param rampstart=20n ramptime=200n rampspan=0.3
.include supplies.sp

vramp ramp 0 pwl(0 {-rampspan / 2} {rampstart} {-rampspan / 2} {rampstart + ramptime} {rampspan / 2}
+ {rampstart + 2 * ramptime} {-rampspan / 2}) ac 1
* the loop's filter node sits halfway between the input's common mode and the feedback's
bxp xp 0 v = {vdd / 4} + v(vfb) / 4 + v(ramp) / 2
bxn xn 0 v = {vdd / 4} + v(vfb) / 4 - v(ramp) / 2

* the bias is enabled from the start, at its operating point, so that the loop starts on a settled
* vfb; its own start (to within 0.2% about 190 ns after en at tt and 320 ns at ss_cold) is part of
* the converter benches and of the wake-up
venbias enbias 0 dc {vdd}
xbias vdd 0 enbias nbias vfb hurla_bias
xcore vdd 0 vfb xp xn en hys_2 hys_1 hys_0 nbias pwmp pwmn fbp fbn hurla_asdm_core
xfilter inp inn fbp fbn xfp xfn 0 hurla_filter
