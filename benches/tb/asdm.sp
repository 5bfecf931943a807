HURLA ASDM at tt, by hand: ngspice asdm.sp in this folder
* a .lib line only works in the deck itself, not in an included file
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include cells.sp
.include asdm.cir
.param hys=4

.control
save pwmp pwmn xasdm.xp xasdm.xn
tran 20p 100n
meas tran asdm_period trig v(pwmp) val=0.9 rise=3 targ v(pwmp) val=0.9 rise=8
let asdm_mhz = 5 / asdm_period / 1e6
print asdm_mhz
.endc
.end
