CIRF replica integrator phase and step reading at the itune for 1.00 MHz
*==============================================================================
* integrator_ac.sp  Replica integrator .ac and 400 ns step reading
*==============================================================================
.include ../../netlist/cirf_core.sp

.param vcm_dc = {0.6*vdd}
Vsup vdd 0 {vdd}
Vcm  vcm_s 0 {vcm_dc}
Rcm  vcm_s vcm 1k
Rmid vcm_s mid 1k

.param itune_set = 7.2u
Itune vdd itune {itune_set}

* filter input at vcm through the driver's 1 kohm, output loaded
Vip  ip vcm_s DC 0 AC 0.5
Vin  in vcm_s DC 0 AC -0.5
Rip  ip inp 1k
Rin  in inn 1k
Clp  outp 0 0.5p
Cln  outn 0 0.5p

* replica enabled
Ven  en 0 {vdd}
Ren  en rep_en 1k

* replica inputs: 100 mV a cell after 10 ns, through 10 kohm as the
* transmission gates of replica_ctl would give
Vrap rap_s vcm_s DC 0 AC 0 PULSE(0  50m 10n 1n 1n 1 2)
Vran ran_s vcm_s DC 0 AC 0 PULSE(0 -50m 10n 1n 1n 1 2)
Vrbp rbp_s vcm_s DC 0 AC 0 PULSE(0  50m 10n 1n 1n 1 2)
Vrbn rbn_s vcm_s DC 0 AC 0 PULSE(0 -50m 10n 1n 1n 1 2)
Rrap rap_s ra_p 10k
Rran ran_s ra_n 10k
Rrbp rbp_s rb_p 10k
Rrbn rbn_s rb_n 10k

* comparator input load
Crp  rep_p 0 15f
Crn  rep_n 0 15f

Xdut vdd 0 inp inn outp outn vcm mid itune rep_en vdd 0 ra_p ra_n rb_p rb_n
+    rep_p rep_n n1p n1n n2p n2n n1p n1n n2p n2n outp outn rep_p rep_n
+     cirf_core

.nodeset v(n1p)={vcm_dc} v(n1n)={vcm_dc} v(n2p)={vcm_dc} v(n2n)={vcm_dc}
.nodeset v(outp)={vcm_dc} v(outn)={vcm_dc} v(rep_p)={vcm_dc} v(rep_n)={vcm_dc}
.nodeset v(xdut.xrep.cell_p)={vcm_dc} v(xdut.xrep.cell_n)={vcm_dc}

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
* Every step restarts from the node sets, because an operating point taken
* from the previous step's solution can land the filter in a wrong state.
set ia = 7.2e-6
set fa = "$&f3"
let inext = 7.2e-6 * exp(ln(1e6 / f3) / 0.27)
set ib = "$&inext"
set count = 0
while $count < 6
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
* Replica transfer
*------------------------------------------------------------------------------
alterparam itune_set = $ia
reset
alter Vip ac = 0
alter Vin ac = 0
alter Vrap ac = 0.5
alter Vran ac = -0.5
alter Vrbp ac = 0.5
alter Vrbn ac = -0.5
ac dec 40 100k 100meg
let hr = (v(rep_p) - v(rep_n)) / (v(ra_p) - v(ra_n))
let hdb = db(hr)
let hph = 180 / pi * cph(hr)
meas ac phase_deg find hph at=1meg
meas ac unity_hz when hdb=0
let unity_mhz = unity_hz / 1e6
echo "phase_deg = $&phase_deg"
echo "unity_mhz = $&unity_mhz"

*------------------------------------------------------------------------------
* Step reading over 400 ns
*------------------------------------------------------------------------------
tran 0.5n 420n
let vrep = v(rep_p) - v(rep_n)
meas tran rep_read find vrep at=410.5n
let rep_read_mv = rep_read * 1000
let crep_scale = rep_read_mv / 400
echo "rep_read_mv = $&rep_read_mv"
echo "crep_scale_for_400mv = $&crep_scale"
.endc

.end
