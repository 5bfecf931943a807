HURLA converter at tt, by hand: ngspice converter.sp in this folder
* a .lib line only works in the deck itself, not in an included file
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include cells.sp
.include converter.cir
.param diff=0.25

.control
save pwmp pwmn php_0 phn_0
tran 20p 300n
meas tran asdm_period trig v(pwmp) val=0.9 rise=10 targ v(pwmp) val=0.9 rise=20
meas tran ring_p_period trig v(php_0) val=0.9 rise=20 targ v(php_0) val=0.9 rise=60
meas tran ring_n_period trig v(phn_0) val=0.9 rise=20 targ v(phn_0) val=0.9 rise=60
let asdm_mhz = 10 / asdm_period / 1e6
let ring_p_mhz = 40 / ring_p_period / 1e6
let ring_n_mhz = 40 / ring_n_period / 1e6
print asdm_mhz ring_p_mhz ring_n_mhz
.endc
.end
