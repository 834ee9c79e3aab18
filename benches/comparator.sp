CIRF strongarm input offset by trip-point search
*==============================================================================
* comparator.sp  StrongARM trip point at the calibration operating point
*==============================================================================

.param xa=-10m xb=10m tramp=10u dcm=0

*------------------------------------------------------------------------------
* Supply, strobe and reference
*------------------------------------------------------------------------------
* The reference has 1 kohm of source resistance per side and the replica side
* sits on 5 pF through 1 kohm, as Crep would, so kickback is seen.
vdd  vdd   0 {vdd}
vstb stbs  0 pulse(0 {vdd} 0 1n 1n 49n 100n)
rstb stbs  strobe 1k
vrp  refps 0 {0.6*vdd+0.2}
vrn  refns 0 {0.6*vdd-0.2}
rrp  refps refp 1k
rrn  refns refn 1k

*------------------------------------------------------------------------------
* Replica side
*------------------------------------------------------------------------------
* x is the total differential input, half of it on each pair. dcm moves the
* replica common mode against the reference.
vx  xr   0 pwl(0 {xa} 1u {xa} {1u+tramp} {xb})
brp reps 0 v = {0.6*vdd+0.2} + dcm + v(xr)/2
brn rens 0 v = {0.6*vdd-0.2} + dcm - v(xr)/2
rp  reps repp 1k
rn  rens repn 1k
xcp repp 0 cap_cmim w=57.7u l=57.7u
xcn repn 0 cap_cmim w=57.7u l=57.7u

*------------------------------------------------------------------------------
* Comparator with its adc_bridge load
*------------------------------------------------------------------------------
xdut vdd 0 strobe repp refp refn repn cmp strongarm
xcl  cmp 0 cap_cmim w=2.58u l=2.58u

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(cmp) v(xr)

* Coarse ramp, 200 uV a decision over +-10 mV
tran 0.1n 11u
let ndec = 110
let k = 11
let xtrip = 1
while k < ndec
  if xtrip > 0.5
    let tk = k*100n + 40n
    meas tran cmpk find v(cmp) at=$&tk
    if cmpk > 0.6
      let td = k*100n
      meas tran xk find v(xr) at=$&td
      let xtrip = xk
    end
  end
  let k = k + 1
end
let xlo = xtrip - 0.4m
let xhi = xtrip + 0.4m
let coarse_mv = xtrip*1e3
echo "coarse_mv = $&coarse_mv"
alterparam xa = $&xlo
alterparam xb = $&xhi
alterparam tramp = 8u
reset

* Fine ramp, 10 uV a decision over +-0.4 mV about the coarse trip
tran 0.1n 9u
let ndec = 90
let k = 11
let xtrip = 1
while k < ndec
  if xtrip > 0.5
    let tk = k*100n + 40n
    meas tran cmpk find v(cmp) at=$&tk
    if cmpk > 0.6
      let td = k*100n
      meas tran xk find v(xr) at=$&td
      let xtrip = xk
    end
  end
  let k = k + 1
end
let offset_mv = xtrip*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
