CIRF Crep trim: replica reading at the itune that sets the filter to 1.00 MHz
*==============================================================================
* crep_trim.sp  Replica reading at the filter's own 1.00 MHz itune
*==============================================================================
.include ../../netlist/cirf_core.sp
.include ../../netlist/replica_ctl.sp
.include ../../netlist/strongarm.sp

.param vcm_dc = {0.6*vdd}
Vsup vdd 0 {vdd}
Vcm  vcm_s 0 {vcm_dc}
Rcm  vcm_s vcm 1k

*------------------------------------------------------------------------------
* Core, replica control and comparator load
*------------------------------------------------------------------------------
.param itune_set = 7.2u
Itune vdd itune {itune_set}
Vip  ip vcm_s DC 0 AC 0.5
Vin  in vcm_s DC 0 AC -0.5
Rip  ip inp 1k
Rin  in inn 1k
Clp  outp 0 0.5p
Cln  outn 0 0.5p

Xcore vdd 0 inp inn outp outn vcm mid itune rep_en rep_link rep_swap
+     ra_p ra_n rb_p rb_n rep_p rep_n n1p n1n n2p n2n
+     n1p n1n n2p n2n outp outn rep_p rep_n cirf_core
Xctl  vdd 0 refp refn mid rep_en rep_rst integ idle swap
+     ra_p ra_n rb_p rb_n rep_p rep_n rep_link rep_swap replica_ctl
Xcmp  vdd 0 strobe rep_p refp refn rep_n cmp strongarm
Ccmp  cmp 0 10f
Vstrb strobe 0 0
Vrepen rep_en 0 {vdd}

* reference, 400 mV about vcm
Brefp refp_drive 0  V = V(vcm) + 0.2
Brefn refn_drive 0  V = V(vcm) - 0.2
Rrefp refp_drive refp  1k
Rrefn refn_drive refn  1k

*------------------------------------------------------------------------------
* One chopped window as cal_sar makes it
*------------------------------------------------------------------------------
.param tw1 = 0.3002u
.param tw2 = 1.3002u
.param tr  = 0.5n
Vrst   rep_rst 0  PWL(0 {vdd} {tw1} {vdd} {tw1+tr} 0 {tw1+700n} 0 {tw1+700n+tr} {vdd}
+                     {tw2} {vdd} {tw2+tr} 0 {tw2+700n} 0 {tw2+700n+tr} {vdd})
Vinteg integ 0    PWL(0 0 {tw1} 0 {tw1+tr} {vdd} {tw1+500n} {vdd} {tw1+500n+tr} 0
+                     {tw2} 0 {tw2+tr} {vdd} {tw2+500n} {vdd} {tw2+500n+tr} 0)
Vidle  idle 0     PWL(0 0 {tw1+200n} 0 {tw1+200n+tr} {vdd} {tw1+300n} {vdd} {tw1+300n+tr} 0
+                     {tw1+500n} 0 {tw1+500n+tr} {vdd} {tw1+700n} {vdd} {tw1+700n+tr} 0
+                     {tw2+200n} 0 {tw2+200n+tr} {vdd} {tw2+300n} {vdd} {tw2+300n+tr} 0
+                     {tw2+500n} 0 {tw2+500n+tr} {vdd} {tw2+700n} {vdd} {tw2+700n+tr} 0)
Vswap  swap 0     PWL(0 0 {tw1+250n} 0 {tw1+250n+tr} {vdd} {tw1+550n} {vdd} {tw1+550n+tr} 0
+                     {tw2+250n} 0 {tw2+250n+tr} {vdd} {tw2+550n} {vdd} {tw2+550n+tr} 0)


.nodeset v(n1p)={vcm_dc} v(n1n)={vcm_dc} v(n2p)={vcm_dc} v(n2n)={vcm_dc}
.nodeset v(outp)={vcm_dc} v(outn)={vcm_dc} v(rep_p)={vcm_dc} v(rep_n)={vcm_dc}
.nodeset v(xcore.xrep.cell_p)={vcm_dc} v(xcore.xrep.cell_n)={vcm_dc}

.control
set noaskquit

*------------------------------------------------------------------------------
* itune for a 1.00 MHz filter cutoff
*------------------------------------------------------------------------------
ac dec 40 10k 10meg
let gdb = db(v(outp) - v(outn))
meas ac g10k find gdb at=10k
let thr = g10k - 3
meas ac f3 when gdb=thr fall=1
* Every step restarts from the node sets. An operating point taken from the
* previous step's solution once left the filter 31 dB down.
set ia = 7.2e-6
set fa = "$&f3"
let inext = 7.2e-6 * exp(ln(1e6 / f3) / 0.27)
set ib = "$&inext"
set count = 0
while $count < 8
  alterparam itune_set = $ib
  reset
  ac dec 40 10k 10meg
  let gdb = db(v(outp) - v(outn))
  meas ac g10k find gdb at=10k
  let thr = g10k - 3
  meas ac f3 when gdb=thr fall=1
  if abs(f3 - 1e6) < 100
    set ia = $ib
    break
  end
  let slope = ln(f3 / $fa) / ln($ib / $ia)
  let inext = $ib * exp(ln(1e6 / f3) / slope)
  set ia = $ib
  set fa = "$&f3"
  set ib = "$&inext"
  let cnt = $count + 1
  set count = "$&cnt"
end
let itune_ua = $ia * 1e6
echo "itune_ua_for_1mhz = $&itune_ua"

*------------------------------------------------------------------------------
* Replica reading at that itune
*------------------------------------------------------------------------------
* The calibrated cutoff moves in proportion to the whole capacitance on each
* replica side, so Crep and its fixed load are scaled by crep_scale.
alterparam itune_set = $ia
reset
tran 1n 0.9u 0 5n
let vr = v(rep_p) - v(rep_n)
meas tran reading find vr at=0.8512u
let reading_mv = reading*1e3
let crep_scale = reading/0.4
echo "reading_mv = $&reading_mv"
echo "crep_scale = $&crep_scale"
.endc
.end
