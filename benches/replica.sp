CIRF replica bench: input offset from a zero-step window
*==============================================================================
* replica.sp  Replica integrator offset, zero step against full step
*==============================================================================
.include ../netlist/cirf_analog.sp

Xanalog vdd 0 inp inn outp outn vcm refp refn code0 code1 code2 code3 code4 code5
+       half rep_en rep_rst integ strobe cmp cirf_analog

Vsup   vdd 0  {vdd}

* mid code, replica on, no half-LSB source during the search
Vcode0 code0 0  {vdd}
Vcode1 code1 0  {vdd}
Vcode2 code2 0  0
Vcode3 code3 0  0
Vcode4 code4 0  {vdd}
Vcode5 code5 0  0
Vhalf  half 0   0
Vrepen rep_en 0 {vdd}
Vstrb  strobe 0 0
Ccmp   cmp 0  10f

* window timing as the logic makes it: reset 300 ns, window 400 ns, reading
* half a period after the window
Vrst   rep_rst 0  PWL(0 {vdd} 0.3u {vdd} 0.301u 0 0.8u 0 0.801u {vdd} 1.1u {vdd} 1.101u 0)
Vinteg integ 0    PWL(0 0 0.301u 0 0.302u {vdd} 0.701u {vdd} 0.702u 0
+                     1.101u 0 1.102u {vdd} 1.501u {vdd} 1.502u 0)

* zero step in the first window, the 200 mV step in the second
Vstep  stephalf 0  PWL(0 0 0.8u 0 0.85u 0.2)
Brefp  refp_drive 0  V = V(vcm) + V(stephalf)
Brefn  refn_drive 0  V = V(vcm) - V(stephalf)
Rrefp  refp_drive refp  1k
Rrefn  refn_drive refn  1k

* filter inputs at rest
Binp   inp_drive 0  V = V(vcm)
Binn   inn_drive 0  V = V(vcm)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

.save v(xanalog.rep_p) v(xanalog.rep_n)
.tran 1n 1.6u 0 5n

* readings half a period after each window
.meas tran read_zero FIND par('v(xanalog.rep_p)-v(xanalog.rep_n)') AT=0.75u
.meas tran read_step FIND par('v(xanalog.rep_p)-v(xanalog.rep_n)') AT=1.55u
.meas tran read_step_mv PARAM='read_step*1e3'
.meas tran offset_mv PARAM='200*read_zero/read_step'
.end
