CIRF transfer at the held code
*==============================================================================
* ac.sp  Small-signal transfer and noise at the held code
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/cirf_analog.sp
.include @CONTROLS@

Xanalog vdd 0 inp inn outp outn vcm refp refn code0 code1 code2 code3 code4 code5
+       half rep_en rep_rst integ idle swap strobe cmp cirf_analog

* differential input from one source, so noise refers to it
Vdiff  diff 0  DC 0 AC 1
Binp   inp_drive 0  V = V(vcm) + 0.5*V(diff)
Binn   inn_drive 0  V = V(vcm) - 0.5*V(diff)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

.control
op
let itune_ua = -i(vsup)*1e6
echo "supply_op_ua = $&itune_ua"
@LEVELS@
ac dec 40 1k 100meg
wrdata held_ac.txt v(outp)-v(outn) v(xanalog.n1p)-v(xanalog.n1n) v(xanalog.n2p)-v(xanalog.n2n)
@NOISE@
.endc
.end
