CIRF function bench: whole circuit with the calibration logic co-simulated
*==============================================================================
* function.sp  Whole-circuit calibration and two-tone transfer
*==============================================================================
.include ../netlist/cirf.sp
.include ../netlist/cirf_analog.sp
.include harness.sp

Xdut vdd 0 inp inn outp outn vcm refp refn clk rst_n done
+    code0 code1 code2 code3 code4 code5 cirf

* input tones after calibration, 40 mV peak each
Vtone1 tone tone_mid  SIN(0 40m 100k 14u)
Vtone2 tone_mid 0     SIN(0 40m 1meg 14u)
Binp   inp_drive 0  V = V(vcm) + 0.5*V(tone)
Binn   inn_drive 0  V = V(vcm) - 0.5*V(tone)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k

* next-stage load
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

* Every analysis and measure stays inside .control, because a dot analysis
* beside a .control block runs twice and the logic can start only once.
.control
save v(outp) v(outn) v(tone) v(done) v(rst_n) i(vsup)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+    v(xdut.xanalog.rep_p) v(xdut.xanalog.rep_n) v(xdut.xanalog.mid) v(xdut.integ)
+    v(refp) v(refn) v(xdut.strobe)
* KLU runs the extracted core about five times faster than the default solver.
option klu
tran 2n 40u 0 5n

* calibration time in clock cycles
meas tran t_release WHEN v(rst_n)=0.6 RISE=1
meas tran t_done    WHEN v(done)=0.6 RISE=1
let cal_cycles = (t_done - t_release)/100n
echo "cal_cycles = $&cal_cycles"

* supply current with the replica off
meas tran idd_avg AVG i(vsup) FROM=20u TO=40u
let idd_ua = -idd_avg*1e6
echo "idd_ua = $&idd_ua"

* replica common mode against mid at the first window
meas tran t_window WHEN v(xdut.integ)=0.6 RISE=1
let rep_cm = 0.5*(v(xdut.xanalog.rep_p) + v(xdut.xanalog.rep_n))
meas tran rep_cm_first FIND rep_cm AT=t_window
meas tran mid_first    FIND v(xdut.xanalog.mid) AT=t_window
let rep_cm_error_mv = (rep_cm_first - mid_first)*1e3
echo "rep_cm_error_mv = $&rep_cm_error_mv"

* worst replica common mode against mid over the first window, five periods
let rep_cm_offset = rep_cm - v(xdut.xanalog.mid)
let t_window_end = t_window + 500n
meas tran rep_cm_high MAX rep_cm_offset FROM=$&t_window TO=$&t_window_end
meas tran rep_cm_low  MIN rep_cm_offset FROM=$&t_window TO=$&t_window_end
let rep_cm_window_mv = max(abs(rep_cm_high), abs(rep_cm_low))*1e3
echo "rep_cm_window_mv = $&rep_cm_window_mv"

* code held after done
meas tran code0_v FIND v(code0) AT=39u
meas tran code1_v FIND v(code1) AT=39u
meas tran code2_v FIND v(code2) AT=39u
meas tran code3_v FIND v(code3) AT=39u
meas tran code4_v FIND v(code4) AT=39u
meas tran code5_v FIND v(code5) AT=39u
let code = (code0_v gt 0.6) + 2*(code1_v gt 0.6) + 4*(code2_v gt 0.6) + 8*(code3_v gt 0.6) + 16*(code4_v gt 0.6) + 32*(code5_v gt 0.6)
echo "code = $&code"

wrdata function_tones.txt v(outp)-v(outn) v(tone)

* calibration trace for the datasheet
wrdata function_calibration.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+    v(xdut.xanalog.rep_p)-v(xdut.xanalog.rep_n) v(refp)-v(refn) v(xdut.strobe)
.endc
.end
