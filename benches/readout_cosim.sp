HURLA readout in d_cosim with ideal ring phases

* Four segments of ring frequencies. Between segments both rings rest with
* stage 0 low, and en is dropped before the third so the counters clear.

.param seg=700n gap=80n t1=31n
.param t2={t1 + seg + gap} t3={t2 + seg + gap} t4={t3 + seg + gap}
.param tr=10p

* Ring frequencies
.param fp1=311.3e6 fn1=247.9e6
.param fp2=213.7e6 fn2=388.1e6
.param fp3=399.0e6 fn3=201.5e6
.param fp4=287.5e6 fn4=291.3e6

.csparam fp1c={fp1} fn1c={fn1} fp2c={fp2} fn2c={fn2}
.csparam fp3c={fp3} fn3c={fn3} fp4c={fp4} fn4c={fn4}
.csparam t1c={t1} t2c={t2} t3c={t3} t4c={t4} segc={seg}

* One stage, n whole cycles from t. Outside them it rests, odd stages high.
.subckt burst out params: k=0 f=300e6 t=0 n=1
.param odd={k - 2*floor(k/2)}
vstage out 0 PULSE({odd*vdd} {(1-odd)*vdd} {t + k/(30*f)} {tr} {tr} {0.5/f - tr} {1/f} {n})
.ends

.subckt stage out params: k=0 fa=300e6 fb=300e6 fc=300e6 fd=300e6
.param odd={k - 2*floor(k/2)}
xa a burst k={k} f={fa} t={t1} n={floor(seg*fa)}
xb b burst k={k} f={fb} t={t2} n={floor(seg*fb)}
xc c burst k={k} f={fc} t={t3} n={floor(seg*fc)}
xd d burst k={k} f={fd} t={t4} n={floor(seg*fd)}
bsum out 0 V = v(a) + v(b) + v(c) + v(d) - 3*odd*vdd
.ends

.subckt ring p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14
+ params: fa=300e6 fb=300e6 fc=300e6 fd=300e6
x0 p0 stage k=0 fa={fa} fb={fb} fc={fc} fd={fd}
x1 p1 stage k=1 fa={fa} fb={fb} fc={fc} fd={fd}
x2 p2 stage k=2 fa={fa} fb={fb} fc={fc} fd={fd}
x3 p3 stage k=3 fa={fa} fb={fb} fc={fc} fd={fd}
x4 p4 stage k=4 fa={fa} fb={fb} fc={fc} fd={fd}
x5 p5 stage k=5 fa={fa} fb={fb} fc={fc} fd={fd}
x6 p6 stage k=6 fa={fa} fb={fb} fc={fc} fd={fd}
x7 p7 stage k=7 fa={fa} fb={fb} fc={fc} fd={fd}
x8 p8 stage k=8 fa={fa} fb={fb} fc={fc} fd={fd}
x9 p9 stage k=9 fa={fa} fb={fb} fc={fc} fd={fd}
x10 p10 stage k=10 fa={fa} fb={fb} fc={fc} fd={fd}
x11 p11 stage k=11 fa={fa} fb={fb} fc={fc} fd={fd}
x12 p12 stage k=12 fa={fa} fb={fb} fc={fc} fd={fd}
x13 p13 stage k=13 fa={fa} fb={fb} fc={fc} fd={fd}
x14 p14 stage k=14 fa={fa} fb={fb} fc={fc} fd={fd}
.ends

xringp ap0 ap1 ap2 ap3 ap4 ap5 ap6 ap7 ap8 ap9 ap10 ap11 ap12 ap13 ap14 ring
+ fa={fp1} fb={fp2} fc={fp3} fd={fp4}
xringn an0 an1 an2 an3 an4 an5 an6 an7 an8 an9 an10 an11 an12 an13 an14 ring
+ fa={fn1} fb={fn2} fc={fn3} fd={fn4}

* Clock, reset and enable
vclk aclk 0 PULSE(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst arst 0 PWL(0 0 10n 0 10.1n {vdd})
ven aen 0 PWL(0 0 25n 0 25.1n {vdd}
+ {t3 - gap + 5n} {vdd} {t3 - gap + 5.1n} 0
+ {t3 - 5n} 0 {t3 - 4.9n} {vdd})

* Bridges and readout
.model tolog adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
.model toanalog dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
.model readout d_cosim simulation="ivlng" sim_args=["$ROOT/build/readout/hurla_readout.vvp"]
+ delay=10p

actl [aclk arst aen] [clk rst_n en] tolog
aphp [ap14 ap13 ap12 ap11 ap10 ap9 ap8 ap7 ap6 ap5 ap4 ap3 ap2 ap1 ap0]
+ [dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0] tolog
aphn [an14 an13 an12 an11 an10 an9 an8 an7 an6 an5 an4 an3 an2 an1 an0]
+ [dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0] tolog

adut [clk rst_n en
+ dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0]
+ [q7 q6 q5 q4 q3 q2 q1 q0 qvalid qtestp qtestn] readout

aout [q7 q6 q5 q4 q3 q2 q1 q0 qvalid qtestp qtestn]
+ [o7 o6 o5 o4 o3 o2 o1 o0 valid testp testn] toanalog

.control
set num_threads=1
save o0 o1 o2 o3 o4 o5 o6 o7 valid testp testn
let stop = t4c + segc + 20n
tran 10n $&stop

* Test outputs over the first segment, ring frequency over 16
meas tran testp_period trig testp val=0.5 rise=2 targ testp val=0.5 rise=6
meas tran testn_period trig testn val=0.5 rise=2 targ testn val=0.5 rise=6
let testp_error = 100*(64/testp_period/fp1c - 1)
let testn_error = 100*(64/testn_period/fn1c - 1)
echo "testp_error_pct = $&testp_error"
echo "testn_error_pct = $&testn_error"

* Samples of dout
* The clock rises 5 ns into each 10 ns step, so the linearized
* points are mid-period and each one holds exactly one sample.
let dval = o0 + 2*o1 + 4*o2 + 8*o3 + 16*o4 + 32*o5 + 64*o6 - 128*o7
linearize dval valid

* valid must have fallen while en is low, once the samples taken before en fell have
* left the readout's pipeline (en falls 70 ns before t3)
let lo = ceil((t3c - 20n)/10n)
let hi = floor((t3c - 5n)/10n)
let valid_off = vecmax(valid[lo,hi])
echo "valid_while_off = $&valid_off"

* Accumulated dout in each segment
let fp = vector(4)
let fn = vector(4)
let start = vector(4)
let fp[0] = fp1c
let fp[1] = fp2c
let fp[2] = fp3c
let fp[3] = fp4c
let fn[0] = fn1c
let fn[1] = fn2c
let fn[2] = fn3c
let fn[3] = fn4c
let start[0] = t1c
let start[1] = t2c
let start[2] = t3c
let start[3] = t4c

let worst = 0
let invalid = 0
let pair = 0
while pair < 4
  let lo = ceil((start[pair] + 100n)/10n)
  let hi = floor((start[pair] + segc - 40n)/10n)
  let samples = hi - lo + 1
  let counts = samples*mean(dval[lo,hi])
  let expected = 30*(fp[pair] - fn[pair])*samples*10n
  let error = counts - expected
  let k = pair + 1
  echo "samples_pair$&k = $&samples"
  echo "counts_pair$&k = $&counts"
  echo "expected_pair$&k = $&expected"
  echo "error_pair$&k = $&error"
  if abs(error) > worst
    let worst = abs(error)
  end
  if vecmin(valid[lo,hi]) < 0.5
    let invalid = invalid + 1
  end
  let pair = pair + 1
end
echo "worst_error_counts = $&worst"
echo "windows_not_valid = $&invalid"
.endc

.end
