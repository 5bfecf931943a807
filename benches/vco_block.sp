HURLA VCO block bench: f1 and f2 per r1 code, PWM mean frequency, stop and the current after it
.include spice/hurla_vco.spice

.param ft1=0 ft0=1 code=4 toggle=0

* supply and static inputs
vsup vdd 0 {vdd}
vf1 ftest_1 0 {vdd*ft1}
vf0 ftest_0 0 {vdd*ft0}
vb2 r1_2 0 {vdd*floor(code/4)}
vb1 r1_1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 r1_0 0 {vdd*(code-2*floor(code/2))}

* en rises at 1 ns and falls at 160 ns
ven en_src 0 PWL(0 0 1n 0 1.1n {vdd} 160n {vdd} 160.1n 0)
ren en_src en 200

* pwm: 12 periods at 80 MHz, 50% duty at mid-level, then the driver lets go and pwm
* settles at Vdd/2 (the filter common mode)
vpwm pwm_a 0 PULSE(0 {vdd*toggle} 10n 100p 100p 6.15n 12.5n 12)
vmid pwm_src pwm_a PWL(0 0 160n 0 160.1n {vdd/2})
rpwm pwm_src pwm 200

xdut vdd 0 pwm en ftest_1 ftest_0 r1_2 r1_1 r1_0
+ ph_0 ph_1 ph_2 ph_3 ph_4 ph_5 ph_6 ph_7 ph_8 ph_9 ph_10 ph_11 ph_12 ph_13 ph_14 hurla_vco

* readout load: a flop pin and 10 fF of route on every phase, and stage 0 also clocks two counters
cl0 ph_0 0 40f
cl1 ph_1 0 12f
cl2 ph_2 0 12f
cl3 ph_3 0 12f
cl4 ph_4 0 12f
cl5 ph_5 0 12f
cl6 ph_6 0 12f
cl7 ph_7 0 12f
cl8 ph_8 0 12f
cl9 ph_9 0 12f
cl10 ph_10 0 12f
cl11 ph_11 0 12f
cl12 ph_12 0 12f
cl13 ph_13 0 12f
cl14 ph_14 0 12f

.control
set num_threads=1
save v(vdd) v(ph_0) v(ph_7) v(ph_14) v(pwm) v(xdut.ctrl) i(vsup)
+ v(xdut.xring.n0) v(xdut.xring.n1) v(xdut.xring.n2) v(xdut.xring.n3) v(xdut.xring.n4)
+ v(xdut.xring.n5) v(xdut.xring.n6) v(xdut.xring.n7) v(xdut.xring.n8) v(xdut.xring.n9)
+ v(xdut.xring.n10) v(xdut.xring.n11) v(xdut.xring.n12) v(xdut.xring.n13) v(xdut.xring.n14)

* f1 and f2 for every r1 code
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  alterparam ft1 = 0
  alterparam ft0 = 1
  reset
  tran 20p 45n
  let supply = v(vdd)[0]
  let half = supply/2
  meas tran ta when v(ph_0)=$&half rise=1 from=25n
  meas tran tb when v(ph_0)=$&half rise=2 from=25n
  let f1 = 1/(tb-ta)/1e6
  echo "f1_code$c = $&f1"
  set f1val = "$&f1"
  if $c = 4
    set f1mid = "$&f1"
    meas tran ph_hi max v(ph_0) from=25n to=45n
    meas tran ph_lo min v(ph_0) from=25n to=45n
    echo "f1_ph0_high_v = $&ph_hi"
    echo "f1_ph0_low_v = $&ph_lo"
  end
  alterparam ft1 = 1
  alterparam ft0 = 0
  reset
  tran 20p 45n
  let supply = v(vdd)[0]
  let half = supply/2
  meas tran ta when v(ph_0)=$&half rise=1 from=25n
  meas tran tb when v(ph_0)=$&half rise=4 from=25n
  let f2 = 3/(tb-ta)/1e6
  echo "f2_code$c = $&f2"
  let ratio = f2/$f1val
  echo "ratio_code$c = $&ratio"
  if $c = 4
    set f2mid = "$&f2"
    meas tran ph_hi max v(ph_0) from=25n to=45n
    meas tran ph_lo min v(ph_0) from=25n to=45n
    echo "f2_ph0_high_v = $&ph_hi"
    echo "f2_ph0_low_v = $&ph_lo"
  end
end

* wake-up at the middle code with f1 held (the slower ctrl): last period off by more than 1%
alterparam code = 4
alterparam ft1 = 0
alterparam ft0 = 1
reset
tran 20p 100n
let supply = v(vdd)[0]
let half = supply/2
meas tran ta when v(ph_0)=$&half rise=1 from=80n
meas tran tb when v(ph_0)=$&half rise=2 from=80n
let pfinal = tb-ta
let tfrom = 1.1n
let tprev = 0
let tsettle = 0
let k = 0
while k < 16
  let tk = 0
  meas tran tk when v(ph_0)=$&half rise=1 from=$&tfrom
  if tk < tfrom
    break
  end
  if k > 0
    if abs((tk-tprev)/pfinal-1) > 0.01
      let tsettle = tk
    end
  end
  let tprev = tk
  let tfrom = tk + 0.5n
  let k = k + 1
end
let wake_ns = (tsettle-1.1n)*1e9
echo "wake_f1_ns = $&wake_ns"

* pwm at 80 MHz, 50% duty, then en falls at 160 ns
alterparam ft1 = 0
alterparam ft0 = 0
alterparam toggle = 1
reset
tran 20p 300n
let supply = v(vdd)[0]
let half = supply/2

* mean frequency over eight whole pwm periods, 50 to 150 ns
let tw0 = 50n
let tw1 = 150n
meas tran tap when v(ph_0)=$&half rise=last from=40n to=50n
meas tran ta when v(ph_0)=$&half rise=1 from=50n
meas tran tb when v(ph_0)=$&half rise=last from=50n to=150n
meas tran tbn when v(ph_0)=$&half rise=1 from=150n
let up = v(ph_0) gt half
let npt = length(up)
let edge = (up[1,npt-1] - up[0,npt-2]) gt 0.5
let inwin = (time[1,npt-1] ge ta) * (time[1,npt-1] le tb)
let rises = mean(edge*inwin)*(npt-1)
let cycles = (ta-tw0)/(ta-tap) + rises - 1 + (tw1-tb)/(tbn-tb)
let fmean = cycles/(tw1-tw0)/1e6
let fexp = ($f1mid+$f2mid)/2
let ferr = (fmean/fexp-1)*100
echo "pwm_rises = $&rises"
echo "fmean_mhz = $&fmean"
echo "fmean_expected_mhz = $&fexp"
echo "fmean_error_pct = $&ferr"
meas tran isup avg i(vsup) from=50n to=150n
let power_mw = -isup*supply*1e3
echo "power_loaded_mw = $&power_mw"

* ctrl time constants from one pwm period, 60 to 72.5 ns
meas tran vc_lo find v(xdut.ctrl) at=60n
meas tran vc_hi find v(xdut.ctrl) at=66.25n
let v63 = vc_lo + 0.632*(vc_hi-vc_lo)
let v37 = vc_lo + 0.368*(vc_hi-vc_lo)
meas tran tr63 when v(xdut.ctrl)=$&v63 rise=1 from=60n
meas tran tf37 when v(xdut.ctrl)=$&v37 fall=1 from=66.25n
let tau_rise_ns = (tr63-60.05n)*1e9
let tau_fall_ns = (tf37-66.3n)*1e9
echo "ctrl_tau_rise_ns = $&tau_rise_ns"
echo "ctrl_tau_fall_ns = $&tau_fall_ns"

* state after the stop
let stop_ph0_v = v(ph_0)[npt-1]
let stop_ph7_v = v(ph_7)[npt-1]
let stop_ph14_v = v(ph_14)[npt-1]
let stop_ctrl_v = v(xdut.ctrl)[npt-1]
echo "stop_ph0_v = $&stop_ph0_v"
echo "stop_ph7_v = $&stop_ph7_v"
echo "stop_ph14_v = $&stop_ph14_v"
echo "stop_ctrl_v = $&stop_ctrl_v"
let worst = 0
let j = 0
while j < 15
  let vn = v(xdut.xring.n$&j)[npt-1]
  let dev = vn
  if supply - vn < dev
    let dev = supply - vn
  end
  if dev > worst
    let worst = dev
  end
  let j = j + 1
end
let worst_mv = worst*1e3
echo "stop_node_off_rail_mv = $&worst_mv"
let stop_n0_v = v(xdut.xring.n0)[npt-1]
let stop_n1_v = v(xdut.xring.n1)[npt-1]
let stop_n13_v = v(xdut.xring.n13)[npt-1]
let stop_n14_v = v(xdut.xring.n14)[npt-1]
echo "stop_n0_v = $&stop_n0_v"
echo "stop_n1_v = $&stop_n1_v"
echo "stop_n13_v = $&stop_n13_v"
echo "stop_n14_v = $&stop_n14_v"
* supply current 90 to 140 ns after en falls: the input network's nodes are still settling then
* (at tt 16.5 nA here, 3.9 nA at 440 to 540 ns and 1.6 nA at 1.24 to 1.34 us after the stop), so
* this is the tail of the stop, not the steady idle current, which the powerdown bench reads
meas tran itail avg i(vsup) from=250n to=300n
let tail_ua = -itail*1e6
echo "stop_tail_ua = $&tail_ua"
.endc
.end
