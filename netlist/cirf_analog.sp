*==============================================================================
* cirf_analog.sp  Analog blocks of the CIRF channel filter
*==============================================================================
* The leaf blocks are supplied by the sign-off flow from their own files, so
* this file holds the wiring only.

.subckt cirf_analog vdd vss inp inn outp outn vcm refp refn
+ code0 code1 code2 code3 code4 code5 half rep_en rep_rst integ idle swap strobe cmp

* bias and tuning
Xbias  vdd vss vbp vcm bias_gen
Xdac   vdd vss vbp code0 code1 code2 code3 code4 code5 half itune tune_dac

* filter and replica integrator
* each common-mode loop closes here, sense port to its node
Xcore  vdd vss inp inn outp outn vcm mid itune rep_en rep_link rep_swap
+      ra_p ra_n rb_p rb_n
+      rep_p rep_n n1p n1n n2p n2n n1p n1n n2p n2n outp outn rep_p rep_n
+      cirf_core

* replica step, exchange control, reset and clamp
Xctl   vdd vss refp refn mid rep_en rep_rst integ idle swap
+      ra_p ra_n rb_p rb_n rep_p rep_n rep_link rep_swap replica_ctl

* decision, pairs by polarity
Xcmp   vdd vss strobe rep_p refp refn rep_n cmp strongarm

* filter node pull-up, off at the normal common mode
* It is placed last, so the other blocks keep their mismatch draws.
Xpull  vdd vss vbp n1p n1n n2p n2n outp outn cm_pullup

* estimated wire loads between blocks
Xw_vbp    vbp    vss cparasitic c=20f
Xw_itune  itune  vss cparasitic c=40f
Xw_vcm    vcm    vss cparasitic c=60f
Xw_mid    mid    vss cparasitic c=20f
Xw_rap    ra_p   vss cparasitic c=10f
Xw_ran    ra_n   vss cparasitic c=10f
Xw_rbp    rb_p   vss cparasitic c=10f
Xw_rbn    rb_n   vss cparasitic c=10f
Xw_repp   rep_p  vss cparasitic c=15f
Xw_repn   rep_n  vss cparasitic c=15f

* taps from the core's node ports to the pull-up, and its vbp branch
Xw_pu1p   n1p    vss cparasitic c=5f
Xw_pu1n   n1n    vss cparasitic c=5f
Xw_pu2p   n2p    vss cparasitic c=5f
Xw_pu2n   n2n    vss cparasitic c=5f
Xw_pu3p   outp   vss cparasitic c=5f
Xw_pu3n   outn   vss cparasitic c=5f
Xw_puvbp  vbp    vss cparasitic c=5f

.ends cirf_analog
