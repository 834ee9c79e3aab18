CIRF replica bench: input offset from a zero-step window
*==============================================================================
* replica.sp  Replica integrator offset, zero step against full step
*==============================================================================
.include ../netlist/cirf_analog.sp

Xanalog vdd 0 inp inn outp outn vcm refp refn code0 code1 code2 code3 code4 code5
+       half rep_en rep_rst integ idle swap strobe cmp cirf_analog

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

*------------------------------------------------------------------------------
* Window sequence as cal_sar makes it
*------------------------------------------------------------------------------
* Two bits of the search on the 10 MHz clock, each output 0.2 ns after its
* edge with 0.5 ns ramps, as the logic's bridges give them. The windows open
* at 0.2 us and 1.0 us. Each has two periods of step, one at rest with the
* exchange on the falling edge in its middle, two periods reversed, then the
* outputs open until the reset closes at 0.9 us and 1.7 us. The reset
* between them is one period, shorter than the search's three, because it
* only clears the zero-step reading.
.param tw1 = 0.2002u
.param tw2 = 1.0002u
.param tr  = 0.5n
Vrst   rep_rst 0  PWL(0 {vdd} {tw1} {vdd} {tw1+tr} 0 {tw1+700n} 0 {tw1+700n+tr} {vdd}
+                     {tw2} {vdd} {tw2+tr} 0 {tw2+700n} 0 {tw2+700n+tr} {vdd})
Vinteg integ 0    PWL(0 0 {tw1} 0 {tw1+tr} {vdd} {tw1+500n} {vdd} {tw1+500n+tr} 0
+                     {tw2} 0 {tw2+tr} {vdd} {tw2+500n} {vdd} {tw2+500n+tr} 0)
Vidle  idle 0     PWL(0 0 {tw1+200n} 0 {tw1+200n+tr} {vdd} {tw1+300n} {vdd} {tw1+300n+tr} 0
+                     {tw1+500n} 0 {tw1+500n+tr} {vdd} {tw1+700n} {vdd} {tw1+700n+tr} 0
+                     {tw2+200n} 0 {tw2+200n+tr} {vdd} {tw2+300n} {vdd} {tw2+300n+tr} 0
+                     {tw2+500n} 0 {tw2+500n+tr} {vdd} {tw2+700n} {vdd} {tw2+700n+tr} 0)
Vswap  swap 0     PWL(0 0 {tw1+250n} 0 {tw1+250n+tr} {vdd} {tw1+550n} {vdd} {tw1+550n+tr} 0
+                     {tw2+250n} 0 {tw2+250n+tr} {vdd} {tw2+550n} {vdd} {tw2+550n+tr} 0)

* zero step in the first window, the 200 mV step in the second, applied
* while the reset is closed
Vstep  stephalf 0  PWL(0 0 0.93u 0 0.95u 0.2)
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

*------------------------------------------------------------------------------
* Defined start
*------------------------------------------------------------------------------
* Every filter and replica node starts near vcm. On the schematic the
* operating point is then found directly. The extracted core names the
* replica's cell-side nodes differently, so they are not node-set here, and
* some mismatch samples reach their operating point by the transient fallback.
.param vstart = {0.6*vdd}
.nodeset v(vcm)=vstart v(xanalog.mid)=vstart
.nodeset v(xanalog.n1p)=vstart v(xanalog.n1n)=vstart
.nodeset v(xanalog.n2p)=vstart v(xanalog.n2n)=vstart
.nodeset v(outp)=vstart v(outn)=vstart
.nodeset v(xanalog.rep_p)=vstart v(xanalog.rep_n)=vstart

.save v(xanalog.rep_p) v(xanalog.rep_n)
* KLU runs the extracted core about five times faster than the default solver.
* One mismatch sample of the extracted core found no operating point, even
* by the transient fallback. A 1 Tohm shunt on every node finds it directly
* and loads no node by more than 1 pA (0.2 % on another sample's offset).
.options klu rshunt=1e12
.tran 1n 1.6u 0 5n

* readings at the strobe, half a period after each window
.meas tran read_zero FIND par('v(xanalog.rep_p)-v(xanalog.rep_n)') AT=0.7512u
.meas tran read_step FIND par('v(xanalog.rep_p)-v(xanalog.rep_n)') AT=1.5512u
.meas tran read_step_mv PARAM='read_step*1e3'
.meas tran offset_mv PARAM='200*read_zero/read_step'
.end
