CIRF calibration transient at one corner
*==============================================================================
* calibrate.sp  Calibration run that finds the code
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @COSIM_TOP@
.include @ROOT@/netlist/cirf_analog.sp
.include @ROOT@/benches/harness.sp

Xdut vdd 0 inp inn outp outn vcm refp refn clk rst_n done
+    code0 code1 code2 code3 code4 code5 cirf

* inputs at rest
Binp   inp_drive 0  V = V(vcm)
Binn   inn_drive 0  V = V(vcm)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

.save v(done) v(rst_n) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* KLU runs the extracted core about five times faster than the default solver.
.options klu
.tran 2n 13.5u 0 5n

.meas tran t_release WHEN v(rst_n)='0.5*vdd' RISE=1
.meas tran t_done    WHEN v(done)='0.5*vdd' RISE=1
.meas tran code0_v FIND v(code0) AT=13.4u
.meas tran code1_v FIND v(code1) AT=13.4u
.meas tran code2_v FIND v(code2) AT=13.4u
.meas tran code3_v FIND v(code3) AT=13.4u
.meas tran code4_v FIND v(code4) AT=13.4u
.meas tran code5_v FIND v(code5) AT=13.4u
.end
