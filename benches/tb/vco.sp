HURLA VCO at tt, by hand: ngspice vco.sp in this folder
* a .lib line only works in the deck itself, not in an included file
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include cells.sp
.include vco.cir
.param r1=4 ftest=2

.control
save php_0
tran 20p 45n
meas tran ring_p_period trig v(php_0) val=0.9 rise=4 targ v(php_0) val=0.9 rise=10
let ring_p_mhz = 6 / ring_p_period / 1e6
print ring_p_mhz
.endc
.end
