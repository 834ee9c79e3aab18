CIRF core alone at one tuning current
*==============================================================================
* core_ac.sp  Filter transfer and node voltages of the core alone
*==============================================================================
.include @HEADER@
.include @NETLIST@

.param vcm_dc = {0.6*vdd}
Vsup vdd 0 {vdd}
Vcm  vcm_s 0 {vcm_dc}
Rcm  vcm_s vcm 1k
Rmid vcm_s mid 1k
Itune vdd itune @ITUNE@

* differential input through the driver's 1 kohm, next-stage load
Vip  ip vcm_s DC 0 AC 0.5
Vin  in vcm_s DC 0 AC -0.5
Rip  ip inp 1k
Rin  in inn 1k
Clp  outp 0 0.5p
Cln  outn 0 0.5p

* replica off, its inputs and outputs held at mid as replica_ctl holds them
Ven   rep_en 0 0
Vlink rep_link 0 {vdd}
Vswap rep_swap 0 0
Rrap mid ra_p 10k
Rran mid ra_n 10k
Rrbp mid rb_p 10k
Rrbn mid rb_n 10k
Rrpp mid rep_p 20k
Rrpn mid rep_n 20k

* every common-mode loop closed, as cirf_analog closes it
Xcore vdd 0 inp inn outp outn vcm mid itune rep_en rep_link rep_swap ra_p ra_n rb_p rb_n
+     rep_p rep_n n1p n1n n2p n2n n1p n1n n2p n2n outp outn rep_p rep_n cirf_core

.nodeset v(n1p)={vcm_dc} v(n1n)={vcm_dc} v(n2p)={vcm_dc} v(n2n)={vcm_dc}
.nodeset v(outp)={vcm_dc} v(outn)={vcm_dc}

* KLU runs the extracted core several times faster than the default solver.
.options klu

.control
set num_threads=1
ac dec 40 10k 10meg
wrdata core_ac.txt v(outp)-v(outn) v(n1p)-v(n1n) v(n2p)-v(n2n)
.endc
.end
