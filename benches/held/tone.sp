CIRF 200 kHz tone at the held code
*==============================================================================
* tone.sp  Third harmonic of a 200 mVpp differential tone
*==============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/netlist/cirf_analog.sp
.include @CONTROLS@

Xanalog vdd 0 inp inn outp outn vcm refp refn code0 code1 code2 code3 code4 code5
+       half rep_en rep_rst integ idle swap strobe cmp cirf_analog

* 200 mVpp differential
Vtone  tone 0  SIN(0 100m 200k 0)
Binp   inp_drive 0  V = V(vcm) + 0.5*V(tone)
Binn   inn_drive 0  V = V(vcm) - 0.5*V(tone)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

* The transient starts from the held .ac's operating point, because its own
* search lands nowhere at some corners of the box.
@NODESET@

.save v(outp) v(outn) v(tone) v(vcm) v(xanalog.mid) v(xanalog.n1p) v(xanalog.n1n)
+     v(xanalog.n2p) v(xanalog.n2n) v(xanalog.rep_p) v(xanalog.rep_n)
* KLU runs the extracted core about five times faster than the default solver.
.options klu
.tran 2n 15u 0 5n

.control
run
@LEVELS@
wrdata held_tone.txt v(outp)-v(outn)
.endc
.end
