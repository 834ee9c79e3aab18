CIRF replica common mode from power-up through two windows
*==============================================================================
* replica_cm.sp  Replica common mode against mid, logic as PWL
*==============================================================================
.include ../../netlist/cirf_analog.sp

Xanalog vdd 0 inp inn outp outn vcm refp refn code0 code1 code2 code3 code4 code5
+       half rep_en rep_rst integ idle swap strobe cmp cirf_analog

*------------------------------------------------------------------------------
* Supply, reference and filter inputs
*------------------------------------------------------------------------------
Vsup   vdd 0  PWL(0 0 1u {vdd})
Brefp  refp_drive 0  V = V(vcm) + 0.2
Brefn  refn_drive 0  V = V(vcm) - 0.2
Rrefp  refp_drive refp  1k
Rrefn  refn_drive refn  1k
Binp   inp_drive 0  V = V(vcm)
Binn   inn_drive 0  V = V(vcm)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

*------------------------------------------------------------------------------
* Logic outputs as cal_sar drives them
*------------------------------------------------------------------------------
* rst_n released at 6.02 us, first window 7.15 to 7.65 us, MSB cleared at
* 7.85 us, second window 8.15 to 8.65 us. Levels follow the supply ramp.
Brepen rep_en 0  V = V(vdd)
Bcode5 code5 0  V = V(vdd)*V(c5)
Bcode4 code4 0  V = V(vdd)*V(c4)
Vc5    c5 0  PWL(0 1 7.8502u 1 7.8507u 0)
Vc4    c4 0  PWL(0 0 7.8502u 0 7.8507u 1)
Vcode0 code0 0  0
Vcode1 code1 0  0
Vcode2 code2 0  0
Vcode3 code3 0  0
Vhalf  half 0   0
Vstrb  strobe 0 0
Ccmp   cmp 0  10f
Brst   rep_rst 0  V = V(vdd)*V(rst_l)
Binteg integ   0  V = V(vdd)*V(integ_l)
Bidle  idle    0  V = V(vdd)*V(idle_l)
Bswap  swap    0  V = V(vdd)*V(swap_l)
Vrst_l   rst_l   0 PWL(0 1 7.1502u 1 7.1507u 0 7.8502u 0 7.8507u 1 8.1502u 1
+                      8.1507u 0 8.8502u 0 8.8507u 1)
Vinteg_l integ_l 0 PWL(0 0 7.1502u 0 7.1507u 1 7.6502u 1 7.6507u 0 8.1502u 0
+                      8.1507u 1 8.6502u 1 8.6507u 0)
Vidle_l  idle_l  0 PWL(0 0 7.3502u 0 7.3507u 1 7.4502u 1 7.4507u 0 7.6502u 0
+                      7.6507u 1 7.8502u 1 7.8507u 0 8.3502u 0 8.3507u 1
+                      8.4502u 1 8.4507u 0 8.6502u 0 8.6507u 1 8.8502u 1
+                      8.8507u 0)
Vswap_l  swap_l  0 PWL(0 0 7.4002u 0 7.4007u 1 7.7002u 1 7.7007u 0 8.4002u 0
+                      8.4007u 1 8.7002u 1 8.7007u 0)

.control
set noaskquit
save v(xanalog.rep_p) v(xanalog.rep_n) v(xanalog.mid) v(vdd) v(xanalog.itune)
+    v(xanalog.xcore.xrep.cell_p) v(xanalog.xcore.xrep.cell_n)
+    v(xanalog.xcore.xrep.vcmfb_rep) v(xanalog.xcore.xrep.vbn_rep)
+    v(xanalog.rep_link) v(xanalog.rep_swap) v(integ) v(idle) v(swap)
+    v(xanalog.xcore.xrep.straight) v(xanalog.xcore.xrep.crossed)
+    v(xanalog.xcore.xrep.xcmr.xamp.cm) v(xanalog.ra_p) v(xanalog.ra_n)
+    v(xanalog.rb_p) v(xanalog.rb_n) v(xanalog.xcore.xrep.short) v(xanalog.xcore.xrep.xcmr.y)
tran 1n 9.0u 0 5n
let rep_cm = 0.5*(v(xanalog.rep_p) + v(xanalog.rep_n)) - v(xanalog.mid)
let cell_cm = 0.5*(v(xanalog.xcore.xrep.cell_p) + v(xanalog.xcore.xrep.cell_n)) - v(xanalog.mid)
meas tran cm_first FIND rep_cm AT=7.151u
meas tran cm_low  MIN rep_cm FROM=7.151u TO=7.651u
meas tran cm_high MAX rep_cm FROM=7.151u TO=7.651u
meas tran cm_low2  MIN rep_cm FROM=8.151u TO=8.651u
meas tran cm_high2 MAX rep_cm FROM=8.151u TO=8.651u
let rep_cm_error_mv = cm_first*1e3
let rep_cm_window_mv = max(abs(cm_high), abs(cm_low))*1e3
let rep_cm_window2_mv = max(abs(cm_high2), abs(cm_low2))*1e3
echo "rep_cm_error_mv = $&rep_cm_error_mv"
echo "rep_cm_window_mv = $&rep_cm_window_mv"
echo "rep_cm_window2_mv = $&rep_cm_window2_mv"
wrdata replica_cm.txt rep_cm cell_cm v(xanalog.rep_p)-v(xanalog.rep_n) v(xanalog.xcore.xrep.cell_p)-v(xanalog.xcore.xrep.cell_n) v(xanalog.xcore.xrep.vcmfb_rep) v(xanalog.xcore.xrep.vbn_rep) v(xanalog.rep_link) v(xanalog.rep_swap) v(xanalog.xcore.xrep.straight) v(xanalog.xcore.xrep.crossed) v(xanalog.mid) v(xanalog.itune) v(xanalog.xcore.xrep.xcmr.xamp.cm) v(xanalog.xcore.xrep.short) v(xanalog.xcore.xrep.xcmr.y)
.endc
.end
