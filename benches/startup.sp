CIRF analog start-up from a supply ramp at a held code
*==============================================================================
* startup.sp  Bias and common-mode start-up from a 1 us supply ramp
*==============================================================================
.include ../netlist/cirf_analog.sp

Xanalog vdd 0 inp inn outp outn vcm refp refn code0 code1 code2 code3 code4 code5
+       half rep_en rep_rst integ idle swap strobe cmp cirf_analog

*------------------------------------------------------------------------------
* Supply ramp
*------------------------------------------------------------------------------
Vsup   vdd 0  PWL(0 0 1u {vdd})

*------------------------------------------------------------------------------
* Held code and replica controls
*------------------------------------------------------------------------------
* Code 63 with the half-LSB source on puts the most current in the sinks,
* which pull the filter nodes down. The lines follow the supply, as the
* logic's outputs do.
.param code = 63
Vcode0 code0 0  PWL(0 0 1u {vdd*(floor(code/1) - 2*floor(code/2))})
Vcode1 code1 0  PWL(0 0 1u {vdd*(floor(code/2) - 2*floor(code/4))})
Vcode2 code2 0  PWL(0 0 1u {vdd*(floor(code/4) - 2*floor(code/8))})
Vcode3 code3 0  PWL(0 0 1u {vdd*(floor(code/8) - 2*floor(code/16))})
Vcode4 code4 0  PWL(0 0 1u {vdd*(floor(code/16) - 2*floor(code/32))})
Vcode5 code5 0  PWL(0 0 1u {vdd*(floor(code/32) - 2*floor(code/64))})
Vhalf  half 0   PWL(0 0 1u {vdd})

* replica as cal_sar holds it in reset: enabled, outputs shorted, window closed
Vrepen  rep_en 0   PWL(0 0 1u {vdd})
Vreprst rep_rst 0  PWL(0 0 1u {vdd})
Vinteg  integ 0    0
Vidle   idle 0     0
Vswap   swap 0     0
Vstrobe strobe 0   0
Ccmp    cmp 0  10f

*------------------------------------------------------------------------------
* Reference, inputs and load
*------------------------------------------------------------------------------
* reference of 400 mV about vcm through the driver's 1 kohm
Brefp  refp_drive 0  V = V(vcm) + 0.2
Brefn  refn_drive 0  V = V(vcm) - 0.2
Rrefp  refp_drive refp  1k
Rrefn  refn_drive refn  1k

Binp   inp_drive 0  V = V(vcm)
Binn   inn_drive 0  V = V(vcm)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

*------------------------------------------------------------------------------
* Reference current monitor
*------------------------------------------------------------------------------
* One copy of a bias diode unit with its drain held at vbp, so it carries
* I_ref/20 at the diode's own bias.
xmon mon xanalog.vbp vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmon mon monx 0
emon monx 0 xanalog.vbp 0 1

.option method=gear reltol=1e-4
.control
set num_threads=1
option klu
save v(vdd) i(vmon) i(vsup) v(vcm) v(xanalog.vbp) v(xanalog.mid)
+    v(xanalog.n1p) v(xanalog.n1n) v(xanalog.n2p) v(xanalog.n2n) v(outp) v(outn)
+    v(xanalog.rep_p) v(xanalog.rep_n)
+    @n.xanalog.xpull.xc1p.nsg13_lv_nmos[ids] @n.xanalog.xpull.xc1n.nsg13_lv_nmos[ids]
+    @n.xanalog.xpull.xc2p.nsg13_lv_nmos[ids] @n.xanalog.xpull.xc2n.nsg13_lv_nmos[ids]
+    @n.xanalog.xpull.xc3p.nsg13_lv_nmos[ids] @n.xanalog.xpull.xc3n.nsg13_lv_nmos[ids]

* The replica's integrating common-mode path settles last. At 20 us every
* loop that settles at code 63 is within 1 mV of its value at 60 us. The
* step is held to 10 ns, because the default step moved that path by
* several mV.
tran 5n 20u 0 10n

*------------------------------------------------------------------------------
* Bias start-up
*------------------------------------------------------------------------------
meas tran imon3 find i(vmon) at=3u
meas tran imon_end find i(vmon) at=20u
meas tran vcm_end find v(vcm) at=20u
meas tran vbp_end find v(xanalog.vbp) at=20u
meas tran idd_end avg i(vsup) from=19u to=20u
let iref_ua = imon3*20e6
let iref_final_ua = imon_end*20e6
let vcm_v = vcm_end
let vbp_v = vbp_end
let idd_ua = -idd_end*1e6
echo "iref_ua = $&iref_ua"
echo "iref_final_ua = $&iref_final_ua"
echo "vcm_v = $&vcm_v"
echo "vbp_v = $&vbp_v"
echo "idd_ua = $&idd_ua"

*------------------------------------------------------------------------------
* Common mode at the earliest reset release and at the end
*------------------------------------------------------------------------------
* The release comes 5 us after the ramp passes 1.08 V.
let t_release = 5e-6 + 1e-6*1.08/vecmax(v(vdd))
let cm_n1 = (v(xanalog.n1p) + v(xanalog.n1n))/2
let cm_n2 = (v(xanalog.n2p) + v(xanalog.n2n))/2
let cm_n3 = (v(outp) + v(outn))/2
let cm_rep = (v(xanalog.rep_p) + v(xanalog.rep_n))/2 - v(xanalog.mid)
let off_n1 = cm_n1 - v(vcm)
let off_n2 = cm_n2 - v(vcm)
let off_n3 = cm_n3 - v(vcm)

meas tran n1_release find cm_n1 at=$&t_release
meas tran n2_release find cm_n2 at=$&t_release
meas tran n3_release find cm_n3 at=$&t_release
meas tran rep_release find cm_rep at=$&t_release
meas tran n1_end find cm_n1 at=20u
meas tran n2_end find cm_n2 at=20u
meas tran n3_end find cm_n3 at=20u
meas tran rep_end find cm_rep at=20u
meas tran n1_off find off_n1 at=20u
meas tran n2_off find off_n2 at=20u
meas tran n3_off find off_n3 at=20u

* compose reads a minus sign as a subtraction, so only magnitudes go in
let settle_n1 = abs(n1_release - n1_end)
let settle_n2 = abs(n2_release - n2_end)
let settle_n3 = abs(n3_release - n3_end)
let settle_rep = abs(rep_release - rep_end)
let error_n1 = abs(n1_off)
let error_n2 = abs(n2_off)
let error_n3 = abs(n3_off)
let error_rep = abs(rep_end)
compose settle values $&settle_n1 $&settle_n2 $&settle_n3 $&settle_rep
compose error values $&error_n1 $&error_n2 $&error_n3 $&error_rep
let cm_settle_mv = vecmax(settle)*1e3
let cm_error_mv = vecmax(error)*1e3
echo "cm_settle_mv = $&cm_settle_mv"
echo "cm_error_mv = $&cm_error_mv"

*------------------------------------------------------------------------------
* Pull-up current at the end
*------------------------------------------------------------------------------
let ipull = @n.xanalog.xpull.xc1p.nsg13_lv_nmos[ids] + @n.xanalog.xpull.xc1n.nsg13_lv_nmos[ids]
+    + @n.xanalog.xpull.xc2p.nsg13_lv_nmos[ids] + @n.xanalog.xpull.xc2n.nsg13_lv_nmos[ids]
+    + @n.xanalog.xpull.xc3p.nsg13_lv_nmos[ids] + @n.xanalog.xpull.xc3n.nsg13_lv_nmos[ids]
meas tran ipull_end find ipull at=20u
let pullup_na = ipull_end*1e9
echo "pullup_na = $&pullup_na"
.endc
.end
