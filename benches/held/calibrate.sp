CIRF whole circuit from the supply ramp through calibration
*==============================================================================
* calibrate.sp  Calibration transient of the whole circuit
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @COSIM_TOP@
.include @ROOT@/netlist/cirf_analog.sp
.include @ROOT@/benches/harness.sp

Xdut vdd 0 inp inn outp outn vcm refp refn clk rst_n done
+    code0 code1 code2 code3 code4 code5 cirf

* input tones after calibration, 40 mV peak each
Vtone1 tone tone_mid  SIN(0 @TONE_V@ 100k 13.5u)
Vtone2 tone_mid 0     SIN(0 @TONE_V@ 1meg 13.5u)
Binp   inp_drive 0  V = V(vcm) + 0.5*V(tone)
Binn   inn_drive 0  V = V(vcm) - 0.5*V(tone)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

* The code lines change on the same clock edge as done, so a short stop
* waits for done through this observer, about 70 ns later.
Rlate  done done_late  100k
Clate  done_late 0  1p

* Every analysis stays inside .control, because a dot analysis beside a
* .control block runs twice and the logic can start only once.
.control
save v(outp) v(outn) v(tone) v(done) v(done_late) v(rst_n) i(vsup)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+    v(xdut.xanalog.rep_p) v(xdut.xanalog.rep_n) v(xdut.xanalog.mid) v(xdut.integ)
+    v(refp) v(refn) v(xdut.strobe) v(vcm)
* KLU runs the extracted core about five times faster than the default solver.
option klu
* ngspice cuts trtol from 7 to 1 for any circuit with XSPICE devices. The
* logic's bridges have their own edges, so the analog part keeps the usual 7.
set xtrtol=7
@STOP@
tran 2n @TSTOP@ 0 5n

* calibration time in clock cycles
meas tran t_release WHEN v(rst_n)=@HALF_VDD@ RISE=1
meas tran t_done    WHEN v(done)=@HALF_VDD@ RISE=1
echo "t_release = $&t_release"
echo "t_done = $&t_done"

* replica common mode against mid at the first window
meas tran t_window WHEN v(xdut.integ)=@HALF_VDD@ RISE=1
let rep_cm = 0.5*(v(xdut.xanalog.rep_p) + v(xdut.xanalog.rep_n))
meas tran rep_cm_first FIND rep_cm AT=t_window
meas tran mid_first    FIND v(xdut.xanalog.mid) AT=t_window
let rep_cm_error_mv = (rep_cm_first - mid_first)*1e3
echo "rep_cm_error_mv = $&rep_cm_error_mv"
meas tran vcm_first FIND v(vcm) AT=t_window
let mid_vcm_mv = (mid_first - vcm_first)*1e3
echo "mid_vcm_mv = $&mid_vcm_mv"

* worst replica common mode against mid over the first window, five periods
let rep_cm_offset = rep_cm - v(xdut.xanalog.mid)
let t_window_end = t_window + 500n
meas tran rep_cm_high MAX rep_cm_offset FROM=$&t_window TO=$&t_window_end
meas tran rep_cm_low  MIN rep_cm_offset FROM=$&t_window TO=$&t_window_end
let rep_cm_window_mv = max(abs(rep_cm_high), abs(rep_cm_low))*1e3
echo "rep_cm_window_mv = $&rep_cm_window_mv"

* code lines at the last point
let last = length(time) - 1
let code0_v = v(code0)[last]
let code1_v = v(code1)[last]
let code2_v = v(code2)[last]
let code3_v = v(code3)[last]
let code4_v = v(code4)[last]
let code5_v = v(code5)[last]
echo "code0_v = $&code0_v"
echo "code1_v = $&code1_v"
echo "code2_v = $&code2_v"
echo "code3_v = $&code3_v"
echo "code4_v = $&code4_v"
echo "code5_v = $&code5_v"

@TONES@

* calibration trace for the datasheet
wrdata calibration_trace.txt v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+    v(xdut.xanalog.rep_p)-v(xdut.xanalog.rep_n) v(refp)-v(refn) v(xdut.strobe)
.endc
.end
