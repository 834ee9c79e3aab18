CIRF tuning current against code
*==============================================================================
* dac.sp  Bias and tuning DAC into the core's tail-bias diode
*==============================================================================
.include @HEADER@
.include @NETLIST@

Vsup vdd 0 {vdd}
Xbias vdd 0 vbp vcm bias_gen
Xdac  vdd 0 vbp code0 code1 code2 code3 code4 code5 half itune tune_dac

* the core's tail-bias diode, the DAC's load, with an ammeter
Vmeter itune diode 0
XMbn1 diode diode 0 0 sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u
XMbn2 diode diode 0 0 sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u
Xw_vbp   vbp   0 cparasitic c=20f
Xw_itune itune 0 cparasitic c=40f
Xw_vcm   vcm   0 cparasitic c=60f

Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Vcode5 code5 0 0
Vhalf  half  0 0

* The constant-gm reference also has a state without current.
.nodeset v(vbp)={vdd-0.6} v(xbias.nb)=0.35

.control
set num_threads=1
@POINTS@
.endc
.end
