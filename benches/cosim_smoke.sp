CIRF cal_sar through d_cosim against a behavioural replica
*==============================================================================
* cosim_smoke.sp  cal_sar search against a behavioural replica
*==============================================================================
* Four calibrations run in one transient, because the Icarus runtime can be
* started only once per ngspice process. The reset is pulsed between them
* and the crossing code is stepped while rst_n is low.

.param vdd   = 1.2
.param tclk  = 100n
.param bias  = 14
.param rate  = 5e6
.param vstep = 0.2
.param vref  = 0.4
.param crep  = 1p

.include ../netlist/cirf.sp

*------------------------------------------------------------------------------
* Supply, clock and reset
*------------------------------------------------------------------------------
Vdd    vdd     0  {vdd}

* Rising clock edges at 50 ns + k*100 ns, so every release falls mid-period
Vclk   clk_src 0  PULSE(0 {vdd} 50n 1n 1n 49n {tclk})
Rclk   clk_src clk 1k
Cclk   clk     0  10f

Vrst   rst_src 0  PWL(0 0  5u 0  5.001u {vdd}  12.5u {vdd}  12.501u 0
+                     14u 0  14.001u {vdd}  21.5u {vdd}  21.501u 0
+                     23u 0  23.001u {vdd}  30.5u {vdd}  30.501u 0
+                     32u 0  32.001u {vdd})
Rrst   rst_src rst_n 1k
Crst   rst_n   0  10f

*------------------------------------------------------------------------------
* Logic under test
*------------------------------------------------------------------------------
Xlogic vdd 0 clk rst_n cmp code0 code1 code2 code3 code4 code5
+      done half rep_en rep_rst integ strobe
+      cirf_logic

*------------------------------------------------------------------------------
* Behavioural replica and comparator
*------------------------------------------------------------------------------
* Code at which the reading crosses the reference, one value per calibration
Vtarget target 0  PWL(0 22.4  13u 22.4  13.01u 40.6  22u 40.6  22.01u 0.3
+                     31u 0.3  31.01u 62.8)

Bcode  codeb   0  V = 32*u(v(code5)-{vdd/2}) + 16*u(v(code4)-{vdd/2})
+                   + 8*u(v(code3)-{vdd/2}) + 4*u(v(code2)-{vdd/2})
+                   + 2*u(v(code1)-{vdd/2}) + u(v(code0)-{vdd/2})

* gm/C follows (bias + code) and equals vref/(vstep*4*tclk) at the target,
* so the reading crosses vref there only if the window is exactly 4 periods.
Brep   0       rep  I = {crep*rate*vstep}*(bias + v(codeb))/(bias + v(target))
+                       * min(max(v(integ)/{vdd}, 0), 1)
+                     - 1m*v(rep)*min(max(v(rep_rst)/{vdd}, 0), 1)
+                     - 1m*v(rep)*min(max(1 - v(rep_en)/{vdd}, 0), 1)
Crep   rep     0  {crep}

* Latch tracks the decision while strobe is high and holds it while low
Bcmp   0       cmp  I = 1e-4*min(max(v(strobe)/{vdd}, 0), 1)
+                       * ({vdd}*u(v(rep) - {vref}) - v(cmp))
Ccmp   cmp     0  10f
Rcmp   cmp     0  1e12

*------------------------------------------------------------------------------
* Analysis and figures
*------------------------------------------------------------------------------
.save v(clk) v(done) v(codeb)
.tran 0.5n 39u 0 1n

.meas tran clk_1   when v(clk)={vdd/2} rise=1 td=5u
.meas tran done_1  when v(done)={vdd/2} rise=1 td=5u
.meas tran clk_2   when v(clk)={vdd/2} rise=1 td=14u
.meas tran done_2  when v(done)={vdd/2} rise=1 td=14u
.meas tran clk_3   when v(clk)={vdd/2} rise=1 td=23u
.meas tran done_3  when v(done)={vdd/2} rise=1 td=23u
.meas tran clk_4   when v(clk)={vdd/2} rise=1 td=32u
.meas tran done_4  when v(done)={vdd/2} rise=1 td=32u

* Cycles are counted in rising clock edges from the release to done
.meas tran cal_cycles   param='floor((done_1 - clk_1)/tclk + 0.5) + 1'
.meas tran cal_cycles_2 param='floor((done_2 - clk_2)/tclk + 0.5) + 1'
.meas tran cal_cycles_3 param='floor((done_3 - clk_3)/tclk + 0.5) + 1'
.meas tran cal_cycles_4 param='floor((done_4 - clk_4)/tclk + 0.5) + 1'

* Codes are read late in each hold, just before rst_n falls again
.meas tran code_final   find v(codeb) at=12.4u
.meas tran code_final_2 find v(codeb) at=21.4u
.meas tran code_final_3 find v(codeb) at=30.4u
.meas tran code_final_4 find v(codeb) at=38.9u

.end
