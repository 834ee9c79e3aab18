CIRF strongarm input offset by binary trip-point search
*==============================================================================
* comparator.sp  StrongARM offset by binary trip-point search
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
* xr is the total differential input, half of it on each pair.
vx  xr 0 dc 0
brp reps 0 v = {0.6*vdd+0.2} + v(xr)/2
brn rens 0 v = {0.6*vdd-0.2} - v(xr)/2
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
* Binary search
*------------------------------------------------------------------------------
* One decision per trial, from the operating point at the trial input, so no
* earlier decision or kickback enters. The strobe rises at 10 ns and cmp is
* read at the end of the following precharge, from the SR latch.
let range = 40.96m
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

*------------------------------------------------------------------------------
* Range check
*------------------------------------------------------------------------------
* A trip point beyond the range leaves the bracket on one end. That end is
* checked, and offset_mv is then left out so that the run fails.
let inside = 1
if xlo < -range + 1u
  alter vx dc = $&xlo
  tran 0.2n 75n
  let cmpk = v(cmp)[length(v(cmp)) - 1]
  if cmpk > 0.6
    let inside = 0
  end
end
if xhi > range - 1u
  alter vx dc = $&xhi
  tran 0.2n 75n
  let cmpk = v(cmp)[length(v(cmp)) - 1]
  if cmpk < 0.6
    let inside = 0
  end
end

let offset_mv = (xlo + xhi)/2*1e3
if inside > 0.5
  echo "offset_mv = $&offset_mv"
else
  echo "trip point outside +-40.96 mV"
end
.endc
.end
