CIRF tune_dac code sweep
*==============================================================================
* dac_sweep.sp  Tuning current against code
*==============================================================================

*------------------------------------------------------------------------------
* Supply and bias
*------------------------------------------------------------------------------
vdd vdd 0 {vdd}
xbias vdd 0 vbp vcm bias_gen

*------------------------------------------------------------------------------
* Code counter
*------------------------------------------------------------------------------
* Each bit is a pulse source of period 2^(k+1) us, so the code counts up by one
* every microsecond. half rises at 65 us, on top of code 1.
vc0 c0s 0 pulse(0 {vdd} 1u  1n 1n 0.999u 2u)
vc1 c1s 0 pulse(0 {vdd} 2u  1n 1n 1.999u 4u)
vc2 c2s 0 pulse(0 {vdd} 4u  1n 1n 3.999u 8u)
vc3 c3s 0 pulse(0 {vdd} 8u  1n 1n 7.999u 16u)
vc4 c4s 0 pulse(0 {vdd} 16u 1n 1n 15.999u 32u)
vc5 c5s 0 pulse(0 {vdd} 32u 1n 1n 31.999u 64u)
vh  hs  0 pwl(0 0 65u 0 65.001u {vdd})
rc0 c0s code0 1k
rc1 c1s code1 1k
rc2 c2s code2 1k
rc3 c3s code3 1k
rc4 c4s code4 1k
rc5 c5s code5 1k
rh  hs  half  1k

xdac vdd 0 vbp code0 code1 code2 code3 code4 code5 half itune tune_dac

*------------------------------------------------------------------------------
* Tail diode stand-in
*------------------------------------------------------------------------------
vam itune id 0
xmd id id 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*------------------------------------------------------------------------------
* Output compliance copy at code 18
*------------------------------------------------------------------------------
vhi hi 0 {vdd}
xdac2 vdd 0 vbp 0 hi 0 0 hi 0 0 itune2 tune_dac
vit2 itune2 0 0.45

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vam) i(vit2) v(vcm) v(itune)

* Code sweep and worst DNL
tran 20n 66u
let dnl_worst = 0
meas tran i0 find i(vam) at=0.8u
meas tran i63 find i(vam) at=63.8u
let lsb = (i63 - i0)/63
let n = 1
while n < 64
  let t = n*1e-6 + 0.8e-6
  meas tran icur find i(vam) at=$&t
  let tp = t - 1e-6
  meas tran iprv find i(vam) at=$&tp
  let dnl = abs((icur - iprv)/lsb - 1)
  if dnl > dnl_worst
    let dnl_worst = dnl
  end
  let n = n + 1
end
meas tran i18 find i(vam) at=18.8u
meas tran i1 find i(vam) at=1.8u
meas tran i1h find i(vam) at=65.8u
meas tran vtune18 find v(itune) at=18.8u
meas tran vcm_v find v(vcm) at=18.8u
let itune_code0_ua = i0*1e6
let itune_code18_ua = i18*1e6
let itune_code63_ua = i63*1e6
let range_ratio = i63/i0
let dnl_worst_lsb = dnl_worst
let half_lsb = (i1h - i1)/lsb
let lsb_ua = lsb*1e6
echo "itune_code0_ua = $&itune_code0_ua"
echo "itune_code18_ua = $&itune_code18_ua"
echo "itune_code63_ua = $&itune_code63_ua"
echo "range_ratio = $&range_ratio"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
echo "half_lsb = $&half_lsb"
echo "lsb_ua = $&lsb_ua"
echo "vtune_code18_v = $&vtune18"

* Output compliance at code 18
dc vit2 0.3 0.7 0.01
meas dc ilo find i(vit2) at=0.3
meas dc ihi find i(vit2) at=0.7
meas dc imid find i(vit2) at=0.45
let itune_vsens_pct = 100*abs(ihi - ilo)/abs(imid)
echo "itune_vsens_pct = $&itune_vsens_pct"
.endc
.end
