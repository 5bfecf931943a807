* HURLA VCO: input network and 15-stage ring

.subckt hurla_vco vdd vss pwm en ftest_1 ftest_0 r1_2 r1_1 r1_0
+ ph_0 ph_1 ph_2 ph_3 ph_4 ph_5 ph_6 ph_7 ph_8 ph_9 ph_10 ph_11 ph_12 ph_13 ph_14
xinput vdd vss pwm en ftest_1 ftest_0 r1_2 r1_1 r1_0 ctrl hurla_vco_input
xring vdd vss ctrl en
+ ph_0 ph_1 ph_2 ph_3 ph_4 ph_5 ph_6 ph_7 ph_8 ph_9 ph_10 ph_11 ph_12 ph_13 ph_14 hurla_ring

* ctrl route between the two cells, wire estimate
cwire ctrl vss 5f
.ends
