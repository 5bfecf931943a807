* HURLA VCO testbench circuit: VCO P, its phases loaded as the readout loads them
* Both VCOs are the same circuit on the same pwm, so one stands for the pair at a corner.
* With ftest set the rings ignore pwm, but in production test the ASDM keeps running, so pwm
* toggles at the ASDM frequency through the driver's output resistance here too.
.param hys=4 r1=4 ftest=1 diff=0 amp=0 tone=200k en0=0 ton=1n toff=1 tback=2 rsource=100 fpwm=80e6
.include supplies.sp

vpwm pwm_source 0 pulse(0 {vdd} 2n 100p 100p {0.5 / fpwm - 100p} {1 / fpwm}) ac 1
rpwm pwm_source pwm {rsource}

xvcop vdd 0 pwm en ftest_1 ftest_0 r1_2 r1_1 r1_0
+ php_0 php_1 php_2 php_3 php_4 php_5 php_6 php_7 php_8 php_9 php_10 php_11 php_12 php_13 php_14 hurla_vco
.include loads_p.sp
