CIRF replica integrator transfer at the held code
*==============================================================================
* replica_ac.sp  Replica integrator phase with its comparator load
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/cirf_analog.sp
.include @CONTROLS@

Xanalog vdd 0 inp inn outp outn vcm refp refn code0 code1 code2 code3 code4 code5
+       half rep_en rep_rst integ strobe cmp cirf_analog

* filter inputs at rest; the reference carries the test signal through the
* closed window switches
Binp   inp_drive 0  V = V(vcm)
Binn   inn_drive 0  V = V(vcm)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

.control
op
ac dec 40 10k 100meg
wrdata replica_ac.txt v(xanalog.rep_p)-v(xanalog.rep_n) v(xanalog.ra_p)-v(xanalog.ra_n)+v(xanalog.rb_p)-v(xanalog.rb_n)
.endc
.end
