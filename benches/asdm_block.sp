HURLA ASDM block testbench
.include spice/hurla_asdm_core.spice
.include spice/hurla_asdm.spice

.param code2=1 code1=0 code0=0 vdiff=0 rsource=100 rnominal=40k

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ven en 0 pwl(0 0 20n 0 20.1n {vdd})
vh2 hys_2 0 {vdd*code2}
vh1 hys_1 0 {vdd*code1}
vh0 hys_0 0 {vdd*code0}

* input through the source resistance
vsp sp 0 {vdd/2+vdiff/2}
vsn sn 0 {vdd/2-vdiff/2}
rsp sp inp {rsource}
rsn sn inn {rsource}

xbias vddb 0 en nbias vfb hurla_bias
xasdm vdd 0 vfb inp inn en hys_2 hys_1 hys_0 nbias pwmp pwmn hurla_asdm

* VCO input gates
cgp pwmp 0 5f
cgn pwmn 0 5f

.control
set num_threads=1
save v(vdd) v(pwmp) v(pwmn) v(xasdm.xp) v(xasdm.xn) i(vdd) i(vddb) v(xasdm.xcore.xpre1.srcn) v(xasdm.xcore.xpre2.srcn) v(xasdm.xcore.a1p) v(xasdm.xcore.a2p) v(nbias)

* power-down current before en rises, then zero-input frequency for each code
tran 10p 240n
meas tran idle_asdm avg i(vdd) from=10n to=19n
meas tran idle_bias avg i(vddb) from=10n to=19n
let idle_ua = -(idle_asdm+idle_bias)*1e6
print idle_ua
meas tran t1 when v(pwmp)=0.9 rise=3
meas tran t2 when v(pwmp)=0.9 rise=9
let freq_mhz_code4 = 6/(t2-t1)/1e6
meas tran iasdm avg i(vdd) from=t1 to=t2
meas tran ibias avg i(vddb) from=t1 to=t2
let asdm_ua = -iasdm*1e6
let bias_ua = -ibias*1e6
let asdm_mw = asdm_ua*v(vdd)[0]*1e-3
let bias_mw = bias_ua*v(vdd)[0]*1e-3
print freq_mhz_code4 asdm_ua bias_ua asdm_mw bias_mw

* headroom: pair source nodes and stage output common mode
meas tran pre1_source_v avg v(xasdm.xcore.xpre1.srcn) from=t1 to=t2
meas tran pre2_source_v avg v(xasdm.xcore.xpre2.srcn) from=t1 to=t2
meas tran pre1_out_v avg v(xasdm.xcore.a1p) from=t1 to=t2
meas tran pre2_out_v avg v(xasdm.xcore.a2p) from=t1 to=t2
meas tran nbias_v avg v(nbias) from=t1 to=t2

foreach code 0 7
  if $code = 0
    alterparam code2=0
  else
    alterparam code2=1
    alterparam code1=1
    alterparam code0=1
  end
  reset
  tran 10p 240n
  meas tran t1 when v(pwmp)=0.9 rise=3
  meas tran t2 when v(pwmp)=0.9 rise=9
  let f = 6/(t2-t1)/1e6
  echo "freq_mhz_code$code = $&f"
end

* duty cycle of pwmp at the middle code
alterparam code2=1
alterparam code1=0
alterparam code0=0
foreach level 0.25 -0.25
  alterparam vdiff=$level
  reset
  tran 10p 240n
  meas tran t1 when v(pwmp)=0.9 rise=3
  meas tran t2 when v(pwmp)=0.9 rise=9
  meas tran high avg v(pwmp) from=t1 to=t2
  let duty = high/v(vdd)[0]
  let expected = (1-$level/v(vdd)[0]/(1+100/40e3))/2
  if $level > 0
    echo "duty_pos = $&duty"
    echo "duty_pos_expected = $&expected"
  else
    echo "duty_neg = $&duty"
    echo "duty_neg_expected = $&expected"
  end
end
.endc
.end
