HURLA ring matching: the two VCOs of one part, r1 trimmed on ring P, then power at zero input
.include spice/hurla_vco.spice

* supply and enable
vsup vdd 0 {vdd}
ven en_src 0 PWL(0 0 1n 0 1.1n {vdd})
ren en_src en 100

* f1 held to 60 ns, then f2 through the eight r1 codes, then the pwm runs from 270 ns at code 4.
* Code 0 gets 35 ns after the f1 to f2 step and every later code 25 ns, enough for a slow ss_cold ctrl.
vft1 ftest_1 0 PWL(0 0 60n 0 60.1n {vdd} 270n {vdd} 270.1n 0)
vft0 ftest_0 0 PWL(0 {vdd} 60n {vdd} 60.1n 0)
vr1_2 r1_2 0 PWL(0 0 170n 0 170.1n {vdd})
vr1_1 r1_1 0 PWL(0 0 120n 0 120.1n {vdd} 170n {vdd} 170.1n 0 220n 0 220.1n {vdd} 270n {vdd} 270.1n 0)
vr1_0 r1_0 0 PWL(0 0 95n 0 95.1n {vdd} 120n {vdd} 120.1n 0 145n 0 145.1n {vdd} 170n {vdd} 170.1n 0
+ 195n 0 195.1n {vdd} 220n {vdd} 220.1n 0 245n 0 245.1n {vdd} 270n {vdd} 270.1n 0)

* zero input: complementary pwm at 80 MHz, 50% duty, through the driver's source impedance
vpwmp pwmp_src 0 PULSE(0 {vdd} 275n 100p 100p 6.15n 12.5n)
vpwmn pwmn_src 0 PULSE({vdd} 0 275n 100p 100p 6.15n 12.5n)
rpwmp pwmp_src pwmp 100
rpwmn pwmn_src pwmn 100

* ring P follows pwmn and ring N follows pwmp
xvcop vdd 0 pwmn en ftest_1 ftest_0 r1_2 r1_1 r1_0
+ php_0 php_1 php_2 php_3 php_4 php_5 php_6 php_7 php_8 php_9 php_10 php_11 php_12 php_13 php_14 hurla_vco
xvcon vdd 0 pwmp en ftest_1 ftest_0 r1_2 r1_1 r1_0
+ phn_0 phn_1 phn_2 phn_3 phn_4 phn_5 phn_6 phn_7 phn_8 phn_9 phn_10 phn_11 phn_12 phn_13 phn_14 hurla_vco

* readout load: stage 0 clocks two counters, every other phase a flop pin and route
cp0 php_0 0 40f
cp1 php_1 0 12f
cp2 php_2 0 12f
cp3 php_3 0 12f
cp4 php_4 0 12f
cp5 php_5 0 12f
cp6 php_6 0 12f
cp7 php_7 0 12f
cp8 php_8 0 12f
cp9 php_9 0 12f
cp10 php_10 0 12f
cp11 php_11 0 12f
cp12 php_12 0 12f
cp13 php_13 0 12f
cp14 php_14 0 12f
cn0 phn_0 0 40f
cn1 phn_1 0 12f
cn2 phn_2 0 12f
cn3 phn_3 0 12f
cn4 phn_4 0 12f
cn5 phn_5 0 12f
cn6 phn_6 0 12f
cn7 phn_7 0 12f
cn8 phn_8 0 12f
cn9 phn_9 0 12f
cn10 phn_10 0 12f
cn11 phn_11 0 12f
cn12 phn_12 0 12f
cn13 phn_13 0 12f
cn14 phn_14 0 12f

.control
set num_threads=1
save v(vdd) v(php_0) v(phn_0) v(xvcon.ctrl) i(vsup)
tran 20p 350n
let supply = v(vdd)[0]
let half = supply/2

* f1 of both rings over two periods
meas tran ap when v(php_0)=$&half rise=1 from=30n
meas tran bp when v(php_0)=$&half rise=3 from=30n
meas tran an when v(phn_0)=$&half rise=1 from=30n
meas tran bn when v(phn_0)=$&half rise=3 from=30n
let f1p = 2/(bp-ap)/1e6
let f1n = 2/(bn-an)/1e6
let f1_ring_pct = (f1n/f1p-1)*100
echo "f1p_mhz = $&f1p"
echo "f1n_mhz = $&f1n"
echo "f1_ring_pct = $&f1_ring_pct"

* f2 of both rings at every code; the trim takes the code whose ring P ratio is nearest 2
let best = 100
let code = -1
let f2prev = 0
let step_max = 0
foreach c 0 1 2 3 4 5 6 7
  let m = 80e-9 + 25e-9*$c
  meas tran ap when v(php_0)=$&half rise=1 from=$&m
  meas tran bp when v(php_0)=$&half rise=3 from=$&m
  meas tran an when v(phn_0)=$&half rise=1 from=$&m
  meas tran bn when v(phn_0)=$&half rise=3 from=$&m
  let f2p = 2/(bp-ap)/1e6
  let f2n = 2/(bn-an)/1e6
  let ratio = f2p/f1p
  echo "f2p_code$c = $&f2p"
  echo "ratio_code$c = $&ratio"
  if f2prev > 0
    let step = abs(f2p-f2prev)/f2p*100
    if step > step_max
      let step_max = step
    end
  end
  let f2prev = f2p
  if abs(ratio-2) < best
    let best = abs(ratio-2)
    let code = $c
    let f2p_trim = f2p
    let f2n_trim = f2n
  end
end
let ratio_p = f2p_trim/f1p
let ratio_n = f2n_trim/f1n
echo "r1_code = $&code"
echo "f2p_mhz = $&f2p_trim"
echo "f2n_mhz = $&f2n_trim"
echo "ratio_p = $&ratio_p"
echo "ratio_n = $&ratio_n"
echo "r1_step_max_pct = $&step_max"

* both VCOs at zero input, code 4, over four whole pwm periods
meas tran isup avg i(vsup) from=300n to=350n
let power_mw = -isup*supply*1e3
echo "power_two_vco_mw = $&power_mw"

* ring N's ctrl over one pwm period, 325 to 337.5 ns
meas tran vc_lo find v(xvcon.ctrl) at=325n
meas tran vc_hi find v(xvcon.ctrl) at=331.25n
let v63 = vc_lo + 0.632*(vc_hi-vc_lo)
let v37 = vc_lo + 0.368*(vc_hi-vc_lo)
meas tran tr63 when v(xvcon.ctrl)=$&v63 rise=1 from=325n
meas tran tf37 when v(xvcon.ctrl)=$&v37 fall=1 from=331.25n
let tau_rise_ns = (tr63-325.05n)*1e9
let tau_fall_ns = (tf37-331.3n)*1e9
echo "ctrl_tau_rise_ns = $&tau_rise_ns"
echo "ctrl_tau_fall_ns = $&tau_fall_ns"
.endc
.end
