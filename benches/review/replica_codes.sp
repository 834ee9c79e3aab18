CIRF replica reading, chopped against plain, over codes
*==============================================================================
* replica_codes.sp  Chopped and plain replica readings at three codes
*==============================================================================
.include ../../netlist/cirf_analog.sp

Xanalog vdd 0 inp inn outp outn vcm refp refn code0 code1 code2 code3 code4 code5
+       half rep_en rep_rst integ idle swap strobe cmp cirf_analog

Vsup   vdd 0  {vdd}

*------------------------------------------------------------------------------
* Code under test
*------------------------------------------------------------------------------
.param bit0 = 0 bit1 = 0 bit2 = 1 bit3 = 0 bit4 = 0 bit5 = 0
Vcode0 code0 0  {vdd*bit0}
Vcode1 code1 0  {vdd*bit1}
Vcode2 code2 0  {vdd*bit2}
Vcode3 code3 0  {vdd*bit3}
Vcode4 code4 0  {vdd*bit4}
Vcode5 code5 0  {vdd*bit5}
Vhalf  half 0   0
Vrepen rep_en 0 {vdd}
Vstrb  strobe 0 0
Ccmp   cmp 0  10f

*------------------------------------------------------------------------------
* Three windows on the 10 MHz clock
*------------------------------------------------------------------------------
* Window 1 is chopped as cal_sar makes it, window 2 is plain (four periods of
* forward step, outputs open at the close) and window 3 is chopped with half
* the step, for the compression of the cells.
Vrst   rep_rst 0 PWL(0n {vdd} 300.2n {vdd} 300.7n 0 1000.2n 0 1000.7n {vdd}
+          1300.2n {vdd} 1300.7n 0 2000.2n 0 2000.7n {vdd} 2300.2n {vdd}
+          2300.7n 0 3000.2n 0 3000.7n {vdd})
Vinteg integ 0   PWL(0n 0 300.2n 0 300.7n {vdd} 800.2n {vdd} 800.7n 0 1300.2n 0
+          1300.7n {vdd} 1700.2n {vdd} 1700.7n 0 2300.2n 0 2300.7n {vdd}
+          2800.2n {vdd} 2800.7n 0)
Vidle  idle 0    PWL(0n 0 500.2n 0 500.7n {vdd} 600.2n {vdd} 600.7n 0 800.2n 0
+          800.7n {vdd} 1000.2n {vdd} 1000.7n 0 1700.2n 0 1700.7n {vdd}
+          2000.2n {vdd} 2000.7n 0 2500.2n 0 2500.7n {vdd} 2600.2n {vdd}
+          2600.7n 0 2800.2n 0 2800.7n {vdd} 3000.2n {vdd} 3000.7n 0)
Vswap  swap 0    PWL(0n 0 550.2n 0 550.7n {vdd} 850.2n {vdd} 850.7n 0 2550.2n 0
+          2550.7n {vdd} 2850.2n {vdd} 2850.7n 0)

Vstep  stephalf 0  PWL(0 0.2 2.05u 0.2 2.1u 0.1)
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

.param vstart = {0.6*vdd}
.nodeset v(vcm)=vstart v(xanalog.mid)=vstart
.nodeset v(xanalog.n1p)=vstart v(xanalog.n1n)=vstart
.nodeset v(xanalog.n2p)=vstart v(xanalog.n2n)=vstart
.nodeset v(outp)=vstart v(outn)=vstart
.nodeset v(xanalog.rep_p)=vstart v(xanalog.rep_n)=vstart
.nodeset v(xanalog.xcore.xrep.cell_p)=vstart v(xanalog.xcore.xrep.cell_n)=vstart

* The constant-gm reference also has a state without current, and at slow the
* operating point failed on vbp without a start near the conducting one.
.nodeset v(xanalog.vbp)={vdd-0.6} v(xanalog.xbias.nb)=0.35

.control
set noaskquit
save v(xanalog.rep_p) v(xanalog.rep_n)
foreach code 4 17 59
  let c = $code
  let b0 = floor(c) - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8) - 2*floor(c/16)
  let b4 = floor(c/16) - 2*floor(c/32)
  let b5 = floor(c/32)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  alterparam bit5 = $&b5
  reset
  tran 1n 3.05u 0 5n
  let vr = v(xanalog.rep_p) - v(xanalog.rep_n)
  meas tran chop  find vr at=8.512e-07
  meas tran plain find vr at=1.7512e-06
  meas tran halfs find vr at=2.8512e-06
  let chop_mv = chop*1e3
  let plain_mv = plain*1e3
  let chop_error_pct = 100*(chop/plain - 1)
  let compression_pct = 100*(1 - chop/(2*halfs))
  echo "chop_c{$code}_mv = $&chop_mv"
  echo "plain_c{$code}_mv = $&plain_mv"
  echo "chop_error_c{$code}_pct = $&chop_error_pct"
  echo "compression_c{$code}_pct = $&compression_pct"
  destroy all
end
.endc
.end
