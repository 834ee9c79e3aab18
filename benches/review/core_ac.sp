CIRF core small-signal response and the itune for a 1.00 MHz cutoff
*==============================================================================
* core_ac.sp  Filter .ac response and itune search
*==============================================================================
.include ../../netlist/cirf_core.sp

.param vcm_dc = {0.6*vdd}
Vsup vdd 0 {vdd}
Vcm  vcm_s 0 {vcm_dc}
Rcm  vcm_s vcm 1k

* tuning current from an ideal source, as the DAC would deliver it
Itune vdd itune 7.2u

* differential input at vcm through the driver's 1 kohm
Vip  ip vcm_s DC 0 AC 0.5
Vin  in vcm_s DC 0 AC -0.5
Rip  ip inp 1k
Rin  in inn 1k

* replica disabled, its inputs and outputs held at mid
Rmid vcm_s mid 1k
Ven  en 0 0
Ren  en rep_en 1k
Rrap mid ra_p 10k
Rran mid ra_n 10k
Rrbp mid rb_p 10k
Rrbn mid rb_n 10k
Rrpp mid rep_p 10k
Rrpn mid rep_n 10k

* next-stage load
Clp outp 0 0.5p
Cln outn 0 0.5p

Xdut vdd 0 inp inn outp outn vcm mid itune rep_en vdd 0 ra_p ra_n rb_p rb_n
+    rep_p rep_n n1p n1n n2p n2n n1p n1n n2p n2n outp outn rep_p rep_n
+     cirf_core

.control
set noaskquit

* cutoff at the nominal 20 uA
alter Itune dc = 7.2u
ac dec 40 10k 10meg
let hd = v(outp) - v(outn)
let gdb = db(hd)
meas ac g10k find gdb at=10k
let thr = g10k - 3
meas ac f3 when gdb=thr fall=1
let fc_mhz_at_itune20 = f3 / 1e6
echo "fc_mhz_at_itune20 = $&fc_mhz_at_itune20"
echo "dc_gain_db_at_itune20 = $&g10k"

* secant search on log(fc) against log(itune); shell variables carry the
* state because every .ac run opens a new plot
set ia = 7.2e-6
set fa = "$&f3"
let inext = 7.2e-6 * exp(ln(1e6 / f3) / 0.26)
set ib = "$&inext"
set count = 0
while $count < 6
  alter Itune dc = $ib
  ac dec 40 10k 10meg
  let hd = v(outp) - v(outn)
  let gdb = db(hd)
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
let fc_mhz = f3 / 1e6
echo "itune_ua_for_1mhz = $&itune_ua"
echo "fc_mhz = $&fc_mhz"
echo "dc_gain_db = $&g10k"
meas ac g1m find gdb at=1meg
let rel1m = g1m - g10k
echo "gain_1mhz_rel_db = $&rel1m"

* supply current of the core with the replica off, itune excluded
op
let idd_core_ua = (-i(Vsup) - $ia) * 1e6
echo "idd_core_ua = $&idd_core_ua"
.endc

.end
