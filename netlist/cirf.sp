*==============================================================================
* cirf.sp  CIRF top level with cal_sar in d_cosim
*==============================================================================
* cirf_analog is not included here, so a deck includes cirf_analog.sp as well.

*------------------------------------------------------------------------------
* Calibration logic and its bridges
*------------------------------------------------------------------------------
* The vector order of cal_sar_cosim is MSB first on both sides:
*   in_vec  = {cmp, rst_n, clk}
*   out_vec = {strobe, swap, idle, integ, rep_rst, rep_en, half, done, code[5:0]}
* dac_bridge drives its outputs against node 0, so vss must be at 0 V.
.subckt cirf_logic vdd vss clk rst_n cmp code0 code1 code2 code3 code4 code5
+ done half rep_en rep_rst integ idle swap strobe

Aclk    [clk]    [clk_d]    adc_in
Arst    [rst_n]  [rst_n_d]  adc_in
Acmp    [cmp]    [cmp_d]    adc_in

Asar    [cmp_d rst_n_d clk_d]
+       [strobe_d swap_d idle_d integ_d rep_rst_d rep_en_d half_d done_d
+        code5_d code4_d code3_d code2_d code1_d code0_d]  cal_sar_vvp

Aout    [strobe_d swap_d idle_d integ_d rep_rst_d rep_en_d half_d done_d
+        code5_d code4_d code3_d code2_d code1_d code0_d]
+       [strobe swap idle integ rep_rst rep_en half done
+        code5 code4 code3 code2 code1 code0]              dac_out

* Thresholds at mid-supply with no dead band, so a slow edge never reads X.
.model adc_in      adc_bridge in_low={vdd/2} in_high={vdd/2}
+                  rise_delay=0.1n fall_delay=0.1n

* The output delay stands for the clock-to-output time of a flip-flop and its
* buffer. Every output gets the same delay, so integ stays exactly 4 periods.
.model cal_sar_vvp d_cosim simulation="ivlng" delay=0.2n sim_args=["$ROOT/build/rtl/cal_sar_cosim.vvp"]

.model dac_out     dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+                  input_load=1e-15 t_rise=0.5n t_fall=0.5n

.ends cirf_logic

*------------------------------------------------------------------------------
* Top level
*------------------------------------------------------------------------------
.subckt cirf vdd vss inp inn outp outn vcm refp refn clk rst_n done
+ code0 code1 code2 code3 code4 code5

Xanalog vdd vss inp inn outp outn vcm refp refn
+       code0 code1 code2 code3 code4 code5 half rep_en rep_rst integ idle swap
+       strobe cmp cirf_analog

Xlogic  vdd vss clk rst_n cmp code0 code1 code2 code3 code4 code5
+       done half rep_en rep_rst integ idle swap strobe
+       cirf_logic

* Wire loads: clock and reset routes to the logic, comparator output
Xw1 clk   vss cparasitic c=5f
Xw2 rst_n vss cparasitic c=5f
Xw3 cmp   vss cparasitic c=5f

.ends cirf
