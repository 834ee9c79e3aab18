CIRF core, replica control and comparator at set tuning currents
*==============================================================================
* blocks.sp  Replica reading and filter node transfers for the model
*==============================================================================
.include @HEADER@
.include @NETLIST@
@CORE@

.param vcm_dc = @VCM@
.param itune = @CURRENT0@
.param enable = 1
Vsup  vdd 0 {vdd}
Vcm   vcm_s 0 {vcm_dc}
Rcm   vcm_s vcm 1k
Itune vdd itune {itune}

*------------------------------------------------------------------------------
* Core with the replica's own neighbours
*------------------------------------------------------------------------------
* The core comes first, so that a mismatch sample draws its devices in the
* same order as the other benches of the core.
Xcore vdd 0 inp inn outp outn vcm mid itune rep_en rep_link rep_swap ra_p ra_n rb_p rb_n
+     rep_p rep_n n1p n1n n2p n2n n1p n1n n2p n2n outp outn rep_p rep_n cirf_core
Xctl  vdd 0 refp refn mid rep_en rep_rst integ idle swap
+     ra_p ra_n rb_p rb_n rep_p rep_n rep_link rep_swap replica_ctl
Xcmp  vdd 0 strobe rep_p refp refn rep_n cmp strongarm
Ccmp  cmp 0 10f

* wire loads between the blocks, as in cirf_analog
Xw_itune itune 0 cparasitic c=40f
Xw_vcm   vcm   0 cparasitic c=60f
Xw_mid   mid   0 cparasitic c=20f
Xw_rap   ra_p  0 cparasitic c=10f
Xw_ran   ra_n  0 cparasitic c=10f
Xw_rbp   rb_p  0 cparasitic c=10f
Xw_rbn   rb_n  0 cparasitic c=10f
Xw_repp  rep_p 0 cparasitic c=15f
Xw_repn  rep_n 0 cparasitic c=15f

*------------------------------------------------------------------------------
* Reference and filter inputs
*------------------------------------------------------------------------------
Vrefp refp_s vcm_s 0.2
Vrefn vcm_s refn_s 0.2
Rrefp refp_s refp 1k
Rrefn refn_s refn 1k

Rinp vcm_s inp 1k
Rinn vcm_s inn 1k
Clp  outp 0 0.5p
Cln  outn 0 0.5p

* differential test current into node 2, 1 nA per side
Iinj n2n n2p DC 0 AC 1n

*------------------------------------------------------------------------------
* One bit of the search, edges from cal_sar
*------------------------------------------------------------------------------
Vrepen  rep_en  0 {vdd*enable}
Vreprst rep_rst 0 PWL(@REP_RST@)
Vinteg  integ   0 PWL(@INTEG@)
Vidle   idle    0 PWL(@IDLE@)
Vswap   swap    0 PWL(@SWAP@)
Vstrobe strobe  0 PWL(@STROBE@)

.nodeset v(n1p)={vcm_dc} v(n1n)={vcm_dc} v(n2p)={vcm_dc} v(n2n)={vcm_dc}
.nodeset v(outp)={vcm_dc} v(outn)={vcm_dc} v(rep_p)={vcm_dc} v(rep_n)={vcm_dc}
.nodeset v(vcm)={vcm_dc} v(mid)={vcm_dc} v(ra_p)={vcm_dc} v(ra_n)={vcm_dc} v(rb_p)={vcm_dc} v(rb_n)={vcm_dc}

* Some cores and mismatch samples find no operating point with the replica
* on at one current or another. A 1 Tohm shunt on every node helps and loads
* no node by more than 1 pA. A point that still fails is run again with or
* without a start for the replica's cell side and the tail-bias line, and
* with the other solver (see benches/model.py).
@CELL_SIDE@
.options @SOLVER@ rshunt=1e12

.control
set num_threads=1
@POINTS@
.endc
.end
