* HURLA bias block testbench (by hand, include a corner header and build/xschem/hurla_bias.spice ahead of it)

.param en_dc=0 iload=8u istep=17u inv=1e12 toggle=0

* supply, and en through 100 ohm with a 100 ps edge at 100 ns (held high with en_dc=1)
vsup vdd 0 {vdd}
ven1 enr ens dc {en_dc}
ven2 ens 0 pwl(0 0 100n 0 100.1n {1-en_dc})
ben en_src 0 v=v(vdd)*v(enr)
ren en_src en 100

xbias vdd 0 en nbias vfb hurla_bias

* tails
* The copy of MND has its drain held at nbias, so it carries exactly half of the MND current.
cnb nbias 0 0.65p
xtail tdrain nbias 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=12 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
etail tdrain 0 nbias 0 1

* feedback inverters as a dc sink, off while en is low and stepped from 8 to 25 uA at 700 ns
vload vfb vfbl 0
bload vfbl 0 i=({iload}+{istep}*(time>700n))*v(enr)*tanh(max(v(vfbl),0)/0.05)
iac 0 vfb dc 0 ac 1

* the two feedback inverters for the ripple run
* With inv=1m each drives 40 kohm into the filter node and 3 fF, and with toggle=1 they
* switch at 80 MHz in opposite phase.
vinvm vfb vinvx 0
rinv vinvx vinv {inv}
xpa outa ina vinv vinv sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xna outa ina 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xpb outb inb vinv vinv sky130_fd_pr__pfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xnb outb inb 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
ra outa filt 40k
rb outb filt 40k
ca outa 0 3f
cb outb 0 3f
vfilt filt 0 0.8
vina ina 0 pulse(0 {vdd} 100n 100p 100p 6.15n 12.5n)
vinb inbs 0 pulse({vdd} 0 100n 100p 100p 6.15n 12.5n)
bintog inb 0 v={toggle}*v(inbs)+(1-{toggle})*{vdd}

.control
set num_threads=1
save v(vdd) v(en) v(nbias) v(vfb) i(vsup) i(etail) i(vload)

* start-up from en, power-down current, quiescent point and a load step from 8 to 25 uA
tran 0.1n 1u
let supply = v(vdd)[0]
let itail = -2*i(etail)
let n = length(itail)
meas tran ioff avg i(vsup) from=50n to=95n
let off_na = -ioff*1e9
echo "powerdown_current_na = $&off_na"
meas tran ifin avg itail from=600n to=690n
meas tran vfin avg v(vfb) from=600n to=690n
meas tran isup avg i(vsup) from=600n to=690n
meas tran iload_q avg i(vload) from=600n to=690n
meas tran nbias_v avg v(nbias) from=600n to=690n
let imnd_ua = ifin*1e6
let own_ua = (-isup-iload_q)*1e6
let power_uw = own_ua*supply
echo "imnd_ua = $&imnd_ua"
echo "vfb_v = $&vfin"
echo "nbias_v = $&nbias_v"
echo "own_current_ua = $&own_ua"
echo "power_uw = $&power_uw"

* settling, the last time each signal is more than 1% off its value before the step
let t_i = 0
let t_v = 0
let k = 0
while k < n
  if time[k] > 690n
    break
  end
  if abs(itail[k]/ifin-1) > 0.01
    let t_i = time[k]
  end
  if abs(v(vfb)[k]/vfin-1) > 0.01
    let t_v = time[k]
  end
  let k = k + 1
end
let startup_i_ns = (t_i-100.05n)*1e9
let startup_v_ns = (t_v-100.05n)*1e9
echo "startup_imnd_ns = $&startup_i_ns"
echo "startup_vfb_ns = $&startup_v_ns"
meas tran vstep avg v(vfb) from=950n to=1u
meas tran vdip min v(vfb) from=700n to=1u
let step_mv = (vstep-vfin)*1e3
let dip_mv = (vdip-vfin)*1e3
echo "load_step_dc_mv = $&step_mv"
echo "load_step_dip_mv = $&dip_mv"

* output impedance with en held high, at 8 and 25 uA of load
alterparam en_dc = 1
alterparam istep = 0
foreach il 8u 25u
  alterparam iload = $il
  reset
  op
  let iop_ua = (@m.xbias.xmnd1.msky130_fd_pr__nfet_01v8[id]+@m.xbias.xmnd2.msky130_fd_pr__nfet_01v8[id])*1e6
  echo "op_imnd_ua_$il = $&iop_ua"
  ac dec 20 1k 1g
  let zm = mag(v(vfb))
  meas ac z2m max zm from=1k to=2meg
  meas ac zpk max zm from=1k to=1g
  let kz = 0
  let kpk = 0
  let zbest = 0
  while kz < length(zm)
    if zm[kz] > zbest
      let zbest = zm[kz]
      let kpk = kz
    end
    let kz = kz + 1
  end
  let fpk_mhz = frequency[kpk]/1e6
  echo "zout_max_2mhz_ohm_$il = $&z2m"
  echo "zout_peak_ohm_$il = $&zpk"
  echo "zout_peak_mhz_$il = $&fpk_mhz"
end

* noise of vfb and of the MND current at 8 uA of load
* Spectra run from 1 kHz to 10 MHz and totals over 100 kHz to 2 MHz. The MND current noise
* is the noise of nbias times the gm of MND.
alterparam iload = 8u
reset
op
let gmnd = @m.xbias.xmnd1.msky130_fd_pr__nfet_01v8[gm]+@m.xbias.xmnd2.msky130_fd_pr__nfet_01v8[gm]
set gmv = "$&gmnd"
noise v(vfb) iac dec 20 1k 10meg
setplot previous
let nv1k = onoise_spectrum[0]*1e9
let nv100k = onoise_spectrum[40]*1e9
let nv1m = onoise_spectrum[60]*1e9
let nv10m = onoise_spectrum[80]*1e9
echo "vfb_noise_nv_rthz_1k = $&nv1k"
echo "vfb_noise_nv_rthz_100k = $&nv100k"
echo "vfb_noise_nv_rthz_1m = $&nv1m"
echo "vfb_noise_nv_rthz_10m = $&nv10m"
noise v(vfb) iac dec 50 100k 2meg
let vfb_uv = onoise_total*1e6
echo "vfb_noise_uv_100k_2m = $&vfb_uv"
noise v(nbias) iac dec 20 1k 10meg
setplot previous
let ni1k = onoise_spectrum[0]*$gmv*1e12
let ni100k = onoise_spectrum[40]*$gmv*1e12
let ni1m = onoise_spectrum[60]*$gmv*1e12
let ni10m = onoise_spectrum[80]*$gmv*1e12
echo "imnd_noise_pa_rthz_1k = $&ni1k"
echo "imnd_noise_pa_rthz_100k = $&ni100k"
echo "imnd_noise_pa_rthz_1m = $&ni1m"
echo "imnd_noise_pa_rthz_10m = $&ni10m"
noise v(nbias) iac dec 50 100k 2meg
let imnd_na = onoise_total*$gmv*1e9
echo "imnd_noise_na_100k_2m = $&imnd_na"

* ripple with the two inverters switching at 80 MHz in place of the dc sink
alterparam iload = 0
alterparam inv = 1m
alterparam toggle = 1
reset
tran 10p 300n
meas tran vq avg v(vfb) from=60n to=95n
meas tran vs avg v(vfb) from=200n to=300n
meas tran vhi max v(vfb) from=200n to=300n
meas tran vlo min v(vfb) from=200n to=300n
meas tran iinv avg i(vinvm) from=200n to=300n
let ripple_mv = (vhi-vlo)*1e3
let shift_mv = (vs-vq)*1e3
let iinv_ua = iinv*1e6
echo "ripple_pp_mv = $&ripple_mv"
echo "ripple_mean_shift_mv = $&shift_mv"
echo "ripple_load_ua = $&iinv_ua"

* vfb and the MND current at 1.62, 1.8 and 1.98 V and -40, 27 and 85 C
* Each dc sweep starts at 0 V, so the start-up acts on the way up.
alterparam inv = 1e12
alterparam toggle = 0
alterparam iload = 8u
reset
save v(vfb) @m.xbias.xmnd1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmnd2.msky130_fd_pr__nfet_01v8[id]
foreach tc -40 27 85
  option temp = $tc
  dc vsup 0 1.98 0.01
  let imnd = (@m.xbias.xmnd1.msky130_fd_pr__nfet_01v8[id]+@m.xbias.xmnd2.msky130_fd_pr__nfet_01v8[id])*1e6
  let va = v(vfb)[162]
  let vb = v(vfb)[180]
  let vc = v(vfb)[198]
  let ia = imnd[162]
  let ib = imnd[180]
  let ic = imnd[198]
  echo "point temp=$tc vdd=1.62 vfb_v=$&va imnd_ua=$&ia"
  echo "point temp=$tc vdd=1.80 vfb_v=$&vb imnd_ua=$&ib"
  echo "point temp=$tc vdd=1.98 vfb_v=$&vc imnd_ua=$&ic"
  if $tc = -40
    set v0a = "$&va"
    set v0b = "$&vb"
    set v0c = "$&vc"
    set i0a = "$&ia"
    set i0b = "$&ib"
    set i0c = "$&ic"
  end
  if $tc = 27
    set v1a = "$&va"
    set v1b = "$&vb"
    set v1c = "$&vc"
    set i1a = "$&ia"
    set i1b = "$&ib"
    set i1c = "$&ic"
  end
  if $tc = 85
    set v2a = "$&va"
    set v2b = "$&vb"
    set v2c = "$&vc"
    set i2a = "$&ia"
    set i2b = "$&ib"
    set i2c = "$&ic"
  end
end
let tt = vector(9)
let uu = vector(9)
let vv = vector(9)
let ii = vector(9)
let tt[0] = -67
let tt[1] = -67
let tt[2] = -67
let tt[3] = 0
let tt[4] = 0
let tt[5] = 0
let tt[6] = 58
let tt[7] = 58
let tt[8] = 58
let uu[0] = -0.18
let uu[1] = 0
let uu[2] = 0.18
let uu[3] = -0.18
let uu[4] = 0
let uu[5] = 0.18
let uu[6] = -0.18
let uu[7] = 0
let uu[8] = 0.18
let vv[0] = $v0a
let vv[1] = $v0b
let vv[2] = $v0c
let vv[3] = $v1a
let vv[4] = $v1b
let vv[5] = $v1c
let vv[6] = $v2a
let vv[7] = $v2b
let vv[8] = $v2c
let ii[0] = $i0a
let ii[1] = $i0b
let ii[2] = $i0c
let ii[3] = $i1a
let ii[4] = $i1b
let ii[5] = $i1c
let ii[6] = $i2a
let ii[7] = $i2b
let ii[8] = $i2c

* MND current extremes against 27 C and 1.8 V, and its spread over temperature and supply
let inom = ii[4]
let i_lo_pct = (vecmin(ii)/inom-1)*100
let i_hi_pct = (vecmax(ii)/inom-1)*100
let itc = (ii[7]-ii[1])/inom*100
let ivdd = (ii[5]-ii[3])/inom*100
echo "imnd_27c_1v8_ua = $&inom"
echo "imnd_range_low_pct = $&i_lo_pct"
echo "imnd_range_high_pct = $&i_hi_pct"
echo "imnd_85c_minus_m40c_pct = $&itc"
echo "imnd_1v98_minus_1v62_pct = $&ivdd"

* least-squares fit of vfb to V0 (1 + a (T-27)) (1 - b (vdd-1.8)) on relative errors
let v0 = vv[4]
let a = 2.5e-3
let b = 0.3
let it = 0
while it < 12
  let f = v0*(1+a*tt)*(1-b*uu)
  let r = (f-vv)/vv
  let j0 = (1+a*tt)*(1-b*uu)/vv
  let j1 = v0*tt*(1-b*uu)/vv
  let j2 = -v0*uu*(1+a*tt)/vv
  let m00 = mean(j0*j0)
  let m01 = mean(j0*j1)
  let m02 = mean(j0*j2)
  let m11 = mean(j1*j1)
  let m12 = mean(j1*j2)
  let m22 = mean(j2*j2)
  let g0 = -mean(j0*r)
  let g1 = -mean(j1*r)
  let g2 = -mean(j2*r)
  let det = m00*(m11*m22-m12*m12)-m01*(m01*m22-m12*m02)+m02*(m01*m12-m11*m02)
  let d0 = (g0*(m11*m22-m12*m12)-m01*(g1*m22-m12*g2)+m02*(g1*m12-m11*g2))/det
  let d1 = (m00*(g1*m22-g2*m12)-g0*(m01*m22-m12*m02)+m02*(m01*g2-g1*m02))/det
  let d2 = (m00*(m11*g2-m12*g1)-m01*(m01*g2-g1*m02)+g0*(m01*m12-m11*m02))/det
  let v0 = v0+d0
  let a = a+d1
  let b = b+d2
  let it = it + 1
end
let f = v0*(1+a*tt)*(1-b*uu)
let errmax = vecmax(abs(f/vv-1))*100
let a_e3 = a*1e3
echo "vfb_fit_v0 = $&v0"
echo "vfb_fit_tc_e3_per_k = $&a_e3"
echo "vfb_fit_supply_per_v = $&b"
echo "vfb_fit_max_error_pct = $&errmax"
.endc
.end
