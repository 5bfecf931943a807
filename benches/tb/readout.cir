* HURLA readout in Icarus through d_cosim, fed through bridges at half the supply
* ngspice folds the deck to lower case, so the compiled design is copied into the run folder
* as readout.vvp; an absolute path with capitals would load nothing and leave dout at zero.
.param tclock=5n

* rst_n is pulsed low from 0.6 to 3 ns: Icarus sees no falling edge in a level that starts low, and
* the readout's reset arm holds no value until a reset edge clears it

vclock clock_source 0 pulse(0 {vdd} {tclock} 100p 100p 4.9n 10n)
rclock clock_source clock 100
vreset reset_source 0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0 3n 0 3.1n {vdd})
rreset reset_source reset_n 100

.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
.model readout d_cosim simulation="ivlng" sim_args=["readout.vvp"] delay=10p

abridge_control [clock reset_n en] [dclock dreset_n den] to_logic
abridge_p [php_14 php_13 php_12 php_11 php_10 php_9 php_8 php_7 php_6 php_5 php_4 php_3 php_2 php_1 php_0]
+ [dphp_14 dphp_13 dphp_12 dphp_11 dphp_10 dphp_9 dphp_8 dphp_7 dphp_6 dphp_5 dphp_4 dphp_3 dphp_2 dphp_1 dphp_0] to_logic
abridge_n [phn_14 phn_13 phn_12 phn_11 phn_10 phn_9 phn_8 phn_7 phn_6 phn_5 phn_4 phn_3 phn_2 phn_1 phn_0]
+ [dphn_14 dphn_13 dphn_12 dphn_11 dphn_10 dphn_9 dphn_8 dphn_7 dphn_6 dphn_5 dphn_4 dphn_3 dphn_2 dphn_1 dphn_0] to_logic
areadout [dclock dreset_n den
+ dphp_14 dphp_13 dphp_12 dphp_11 dphp_10 dphp_9 dphp_8 dphp_7 dphp_6 dphp_5 dphp_4 dphp_3 dphp_2 dphp_1 dphp_0
+ dphn_14 dphn_13 dphn_12 dphn_11 dphn_10 dphn_9 dphn_8 dphn_7 dphn_6 dphn_5 dphn_4 dphn_3 dphn_2 dphn_1 dphn_0]
+ [dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0 dvalid dtestp dtestn] readout

* The outputs stay event nodes, read with eprvcd, so that no analog node depends on the
* cosimulated logic. Bridged back into the analog matrix, they once stopped a converter run
* with 'Timestep too small' at a clk edge; the same run went through without the bridges.
