*==============================================================================
* replica_ctl.sp  Step ladder and replica switches
*==============================================================================

*------------------------------------------------------------------------------
* Transmission gates
*------------------------------------------------------------------------------
* Input gate, 21 kohm worst case at slow, 1.08 V, 0 C. It drives two gm_cell
* input gates only, so it is kept small to limit the charge it injects at the
* window edges.
.subckt replica_ctl_tgin a b en enb vdd vss
xn1 a en  b vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long for a low threshold at 0.45 V
xp1 a enb b vdd sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ twice xn1 for the weaker hole mobility
.ends replica_ctl_tgin

* Reset gate, under 10 kohm at slow, 1.08 V, 0 C, so the reset across the two
* 5 pF sides has a time constant near 22 ns.
.subckt replica_ctl_tgrst a b en enb vdd vss
xn1 a en  b vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2u for a threshold near 0.22 V at slow
xp1 a enb b vdd sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ twice xn1 for the weaker hole mobility
.ends replica_ctl_tgrst

* Clamp gate, about 18 kohm, which is ample because it only holds Crep at mid.
.subckt replica_ctl_tgclamp a b en enb vdd vss
xn1 a en  b vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half the reset gate
xp1 a enb b vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ half the reset gate
.ends replica_ctl_tgclamp

*------------------------------------------------------------------------------
* Control buffer
*------------------------------------------------------------------------------
* Each stage drives half of the switch gates of its line, so both are sized
* alike. Both window edges pass the same two stages, so the window keeps its
* length.
.subckt replica_ctl_buf in outb out vdd vss
xn1 outb in   vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ edges of a few ns into 0.2 pF
xp1 outb in   vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ edges of a few ns into 0.2 pF
xn2 out  outb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ edges of a few ns into 0.2 pF
xp2 out  outb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ edges of a few ns into 0.2 pF
.ends replica_ctl_buf

.subckt replica_ctl vdd vss refp refn mid rep_en rep_rst integ ra_p ra_n rb_p rb_n rep_p rep_n

*------------------------------------------------------------------------------
* Step ladder
*------------------------------------------------------------------------------
* Four 50 kohm segments draw 2 uA from a 400 mV reference.
xr1 refp tp   vss rppd w=1u l=192u b=0
xr2 tp   mid  vss rppd w=1u l=192u b=0
xr3 mid  tn   vss rppd w=1u l=192u b=0
xr4 tn   refn vss rppd w=1u l=192u b=0

*------------------------------------------------------------------------------
* Control buffers
*------------------------------------------------------------------------------
xbi integ   integb integd vdd vss replica_ctl_buf
xbr rep_rst rstb   rstd   vdd vss replica_ctl_buf
xbe rep_en  enb    ena    vdd vss replica_ctl_buf

*------------------------------------------------------------------------------
* Replica inputs
*------------------------------------------------------------------------------
* ra_n and rb_p sit at mid in both states. They still get both gates, so all
* four inputs see the same charge at every edge.
xsa1 tp  ra_p integd integb vdd vss replica_ctl_tgin
xsa2 mid ra_p integb integd vdd vss replica_ctl_tgin
xsa3 mid ra_n integd integb vdd vss replica_ctl_tgin
xsa4 mid ra_n integb integd vdd vss replica_ctl_tgin
xsb1 mid rb_p integd integb vdd vss replica_ctl_tgin
xsb2 mid rb_p integb integd vdd vss replica_ctl_tgin
xsb3 tn  rb_n integd integb vdd vss replica_ctl_tgin
xsb4 mid rb_n integb integd vdd vss replica_ctl_tgin

*------------------------------------------------------------------------------
* Reset and clamp
*------------------------------------------------------------------------------
xsr rep_p rep_n rstd rstb vdd vss replica_ctl_tgrst
xcp rep_p mid   enb  ena  vdd vss replica_ctl_tgclamp
xcn rep_n mid   enb  ena  vdd vss replica_ctl_tgclamp

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
xw1  tp     vss cparasitic c=5f
xw2  mid    vss cparasitic c=10f
xw3  tn     vss cparasitic c=5f
xw4  ra_p   vss cparasitic c=5f
xw5  ra_n   vss cparasitic c=5f
xw6  rb_p   vss cparasitic c=5f
xw7  rb_n   vss cparasitic c=5f
xw8  rep_p  vss cparasitic c=10f
xw9  rep_n  vss cparasitic c=10f
xw10 integd vss cparasitic c=10f
xw11 integb vss cparasitic c=10f
xw12 rstd   vss cparasitic c=5f
xw13 rstb   vss cparasitic c=5f

.ends replica_ctl
