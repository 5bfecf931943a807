* HURLA ring bias testbench circuit: a VCO input network and the ring's own bias devices
* (hurla_ring_bias, cut from the ring's netlist by the bench), at their operating point. The
* stages are left out, because an odd ring has no stable operating point and they load ctrl
* and pbias with gates only.
.param hys=4 r1=4 ftest=1 diff=0 amp=0 tone=200k en0=1 ton=1n toff=1 tback=2 rsource=100
.include supplies.sp

vpwm pwm 0 dc 0 ac 1
xinput vdd 0 pwm en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrl hurla_vco_input
xbias vdd 0 ctrl en hurla_ring_bias
