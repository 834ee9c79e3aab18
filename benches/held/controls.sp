*==============================================================================
* controls.sp  Calibration controls held at the code found
*==============================================================================
* The code lines are driven the way the logic leaves them after done: code
* held, half-LSB source on, replica off and clamped.

Vsup    vdd 0  {vdd}
Vcode0  code0 0  @CODE0@
Vcode1  code1 0  @CODE1@
Vcode2  code2 0  @CODE2@
Vcode3  code3 0  @CODE3@
Vcode4  code4 0  @CODE4@
Vcode5  code5 0  @CODE5@
Vhalf   half 0   {vdd}
Vrepen  rep_en 0  @REP_EN@
Vreprst rep_rst 0  0
Vinteg  integ 0  @INTEG@
Vidle   idle 0   0
Vswap   swap 0   0
Vstrobe strobe 0  0
Ccmp    cmp 0  10f

* reference about vcm from the driving stage, with an optional test signal
Vrefac refac 0  DC 0 @REF_AC@
Brefp  refp_drive 0  V = V(vcm) + @REF_HALF@ + 0.5*V(refac)
Brefn  refn_drive 0  V = V(vcm) - @REF_HALF@ - 0.5*V(refac)
Rrefp  refp_drive refp  1k
Rrefn  refn_drive refn  1k
