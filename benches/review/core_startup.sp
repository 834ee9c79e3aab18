CIRF core start-up from every filter node at 0 V
*==============================================================================
* core_startup.sp  Filter common mode recovery from 0 V
*==============================================================================
.include ../../netlist/cirf_core.sp

.param vcm_dc = {0.6*vdd}
Vsup vdd 0 {vdd}
Vcm  vcm_s 0 {vcm_dc}
Rcm  vcm_s vcm 1k
Rmid vcm_s mid 1k

Itune vdd itune 6.8u

* filter input at vcm through the driver's 1 kohm, output loaded
Rip  vcm_s inp 1k
Rin  vcm_s inn 1k
Clp  outp 0 0.5p
Cln  outn 0 0.5p

* replica enabled, as it is during reset
Ven  en 0 {vdd}
Ren  en rep_en 1k
Rrap mid ra_p 10k
Rran mid ra_n 10k
Rrbp mid rb_p 10k
Rrbn mid rb_n 10k
Crp  rep_p 0 15f
Crn  rep_n 0 15f

Xdut vdd 0 inp inn outp outn vcm mid itune rep_en vdd 0 ra_p ra_n rb_p rb_n
+    rep_p rep_n n1p n1n n2p n2n n1p n1n n2p n2n outp outn rep_p rep_n
+     cirf_core

* every filter node starts at 0 V, as at power-up
.ic v(n1p)=0 v(n1n)=0 v(n2p)=0 v(n2n)=0 v(outp)=0 v(outn)=0

* The operating point must converge with these nodes held at 0 V, because its
* last fallback, a transient from the supply, drops the .ic and starts them at
* vcm. The raised iteration limit lets it converge at slow.
.option itl1=1000

.save v(n1p) v(n1n) v(n2p) v(n2n) v(outp) v(outn) v(vcm)
+     v(rep_p) v(rep_n)
.tran 5n 10u

.meas tran node1_cm_v   FIND par('0.5*(v(n1p)+v(n1n))') AT=10u
.meas tran node2_cm_v   FIND par('0.5*(v(n2p)+v(n2n))') AT=10u
.meas tran node3_cm_v   FIND par('0.5*(v(outp)+v(outn))') AT=10u
.meas tran vcm_v        FIND v(vcm) AT=10u
.meas tran node1_err_mv PARAM='1000*(node1_cm_v - vcm_v)'
.meas tran node2_err_mv PARAM='1000*(node2_cm_v - vcm_v)'
.meas tran node3_err_mv PARAM='1000*(node3_cm_v - vcm_v)'
.meas tran out_diff_mv  FIND par('1000*(v(outp)-v(outn))') AT=10u

* time for node 1 and the output to reach 90% of vcm
.meas tran t_node1      WHEN par('0.5*(v(n1p)+v(n1n))')='0.9*vcm_dc' RISE=1
.meas tran t_node3      WHEN par('0.5*(v(outp)+v(outn))')='0.9*vcm_dc' RISE=1
.meas tran node1_rise_us PARAM='t_node1*1e6'
.meas tran node3_rise_us PARAM='t_node3*1e6'

.end
