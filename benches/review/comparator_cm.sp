CIRF strongarm trip shift with replica common-mode error
*==============================================================================
* comparator_cm.sp  StrongARM trip shift against replica common mode
*==============================================================================

*------------------------------------------------------------------------------
* Supply, strobe and reference
*------------------------------------------------------------------------------
* The reference has 1 kohm of source resistance per side and the replica side
* sits on 5 pF through 1 kohm, as Crep would, so kickback is seen.
vdd  vdd   0 {vdd}
vstb stbs  0 pulse(0 {vdd} 10n 1n 1n 49n 100n)
rstb stbs  strobe 1k
vrp  refps 0 {0.6*vdd+0.2}
vrn  refns 0 {0.6*vdd-0.2}
rrp  refps refp 1k
rrn  refns refn 1k

*------------------------------------------------------------------------------
* Replica side
*------------------------------------------------------------------------------
* xr is the total differential input, half of it on each pair. cm moves the
* replica common mode against the reference.
vx  xr 0 dc 0
vcm cm 0 dc 0
brp reps 0 v = {0.6*vdd+0.2} + v(cm) + v(xr)/2
brn rens 0 v = {0.6*vdd-0.2} + v(cm) - v(xr)/2
rp  reps repp 1k
rn  rens repn 1k
xcp repp 0 cap_cmim w=57.7u l=57.7u
xcn repn 0 cap_cmim w=57.7u l=57.7u

*------------------------------------------------------------------------------
* Comparator with its adc_bridge load
*------------------------------------------------------------------------------
xdut vdd 0 strobe repp refp refn repn cmp strongarm
xcl  cmp 0 cap_cmim w=2.58u l=2.58u

* Every trial starts from cmp low. Without it the operating point can leave
* the SR latch at its metastable point.
.ic v(cmp)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(cmp)

*------------------------------------------------------------------------------
* Trip point at three replica common modes
*------------------------------------------------------------------------------
* Each trip point is found by the binary search of the offset bench, one
* decision per trial from the operating point at the trial input.
let range = 40.96m
let trip = vector(3)
let inside = 1
let index = 0
foreach offset 0 10m -10m
  alter vcm dc = $offset
  let xlo = -range
  let xhi = range
  let step = 0
  while step < 13
    let xtry = (xlo + xhi)/2
    alter vx dc = $&xtry
    tran 0.2n 75n
    let cmpk = v(cmp)[length(v(cmp)) - 1]
    if cmpk > 0.6
      let xhi = xtry
    else
      let xlo = xtry
    end
    destroy all
    let step = step + 1
  end
  if xlo < -range + 1u
    let inside = 0
  end
  if xhi > range - 1u
    let inside = 0
  end
  let trip[index] = (xlo + xhi)/2*1e3
  let index = index + 1
end

*------------------------------------------------------------------------------
* Shifts
*------------------------------------------------------------------------------
* A bracket left on an end of the range means no trip point was found, and
* both figures are then left out so that the run fails.
let plus_mv = trip[1] - trip[0]
let minus_mv = trip[2] - trip[0]
if inside > 0.5
  echo "trip_shift_cm_plus_mv = $&plus_mv"
  echo "trip_shift_cm_minus_mv = $&minus_mv"
else
  echo "trip point outside +-40.96 mV"
end
.endc
.end
