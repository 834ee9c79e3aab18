*==============================================================================
* cm_pullup.sp  Bias-referenced pull-up of the filter nodes
*==============================================================================

.subckt cm_pullup vdd vss vbp n1p n1n n2p n2n n3p n3n

*------------------------------------------------------------------------------
* Clamp level
*------------------------------------------------------------------------------
* The stack is fed from vbp and never from vcm, because vcm is not valid
* until the bias has started. x sits near an NMOS threshold (0.29 to 0.42 V
* over the corners) and vclamp one clamp gate-source voltage above it.
xmu vclamp vbp    vdd vdd sg13_lv_pmos w=1u   l=10u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u   $ bias_gen unit copy, 0.25 uA at typical
xd1 vclamp vclamp x   vss sg13_lv_nmos w=8u   l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ copy of one clamp, so a clamp carries this current with its node at x
xd2 x      x      vss vss sg13_lv_nmos w=0.5u l=8u   as=0.17p ad=0.17p ps=1.68u  pd=1.68u   $ W/L 1/16 puts x near a threshold; a wide diode left x at 0.22 V and the filter collapsed

*------------------------------------------------------------------------------
* Clamps, one a node side
*------------------------------------------------------------------------------
* Each clamp's current falls a decade for every 60 to 75 mV that its node
* rises above x, so it is off at the normal common mode. The wide clamp keeps
* that tail and gives tens of uA to a node near 0.2 V.
xc1p vdd vclamp n1p vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ W/L 16, lifts a node against the code 63 sinks
xc1n vdd vclamp n1n vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as xc1p
xc2p vdd vclamp n2p vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as xc1p
xc2n vdd vclamp n2n vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as xc1p
xc3p vdd vclamp n3p vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as xc1p
xc3n vdd vclamp n3n vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ as xc1p

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
xw1 vclamp vss cparasitic c=10f
xw2 x      vss cparasitic c=2f

.ends cm_pullup
