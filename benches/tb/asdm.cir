* HURLA ASDM testbench circuit: bias and ASDM, loaded by both VCO input networks
.param hys=4 r1=4 ftest=0 diff=0 amp=0 tone=200k en0=0 ton=1n toff=1 tback=2 rsource=100
.include supplies.sp

* the bias is enabled from the start, at its operating point, so that the loop starts on a settled
* vfb; its own start (to within 0.2% about 190 ns after en at tt and 320 ns at ss_cold) is part of
* the converter benches and of the wake-up
venbias enbias 0 dc {vdd}
xbias vdd 0 enbias nbias vfb hurla_bias
xasdm vdd 0 vfb inp inn en hys_2 hys_1 hys_0 nbias pwmp pwmn hurla_asdm
xinputp vdd 0 pwmn en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrlp hurla_vco_input
xinputn vdd 0 pwmp en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrln hurla_vco_input
