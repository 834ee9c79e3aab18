*==============================================================================
* replica_ctl.sp  Step ladder and replica switches
*==============================================================================

*------------------------------------------------------------------------------
* Transmission gates
*------------------------------------------------------------------------------
* Input gate, 6.8 kohm worst case at slow, 1.08 V, 0 C, in series with the
* 38 to 50 kohm of the ladder taps. Of the lengths swept from 0.13 to 2 um,
* 0.3 um gives the least resistance for its channel charge.
.subckt replica_ctl_tgin a b en enb vdd vss
xn1 a en  b vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ lowest threshold near 0.3 um
xp1 a enb b vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ twice xn1 for the weaker hole mobility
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

* Step select, high while the step is applied in one orientation. Both step
* edges of each orientation pass the same gate and buffer, so each
* orientation keeps its length.
.subckt replica_ctl_sel integb idle swap outb out vdd vss
xn1 sel  integb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 sel  idle   vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn3 sel  swap   vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 p1   integb vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ three in series
xp2 p2   idle   p1  vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ three in series
xp3 sel  swap   p2  vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ three in series
xb  sel  outb out vdd vss replica_ctl_buf
.ends replica_ctl_sel

* Output link, high from the reset to the window's close: integ or not idle
.subckt replica_ctl_link integb idle out vdd vss
xn1 raw integb n1  vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 n1  idle   vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 raw integb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 raw idle   vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb  raw rawb out vdd vss replica_ctl_buf
.ends replica_ctl_link

.subckt replica_ctl vdd vss refp refn mid rep_en rep_rst integ idle swap
+ ra_p ra_n rb_p rb_n rep_p rep_n rep_link rep_swap

*------------------------------------------------------------------------------
* Step ladder
*------------------------------------------------------------------------------
* Four 50 kohm segments draw 2 uA from a 400 mV reference.
xr1 refp tp   vss rppd w=1u l=192u b=0
xr2 tp   mid  vss rppd w=1u l=192u b=0
xr3 mid  tn   vss rppd w=1u l=192u b=0
xr4 tn   refn vss rppd w=1u l=192u b=0

* The rest gates inject about 1 fC each into mid through the rest resistors,
* which lifted mid by 18 mV for a few ns at each step edge. Cmid holds it.
xcm mid vss cap_cmim w=25.7u l=25.7u

*------------------------------------------------------------------------------
* Control buffers
*------------------------------------------------------------------------------
xbi integ   integb integd vdd vss replica_ctl_buf
xbd idle    idleb  idled  vdd vss replica_ctl_buf
xbs swap    swapb  swapd  vdd vss replica_ctl_buf
xbr rep_rst rstb   rstd   vdd vss replica_ctl_buf
xbe rep_en  enb    ena    vdd vss replica_ctl_buf

* The exchange switches sit in the core with their non-overlap stage.
xfw integb idled swapd fwdb fwd vdd vss replica_ctl_sel
xrv integb idled swapb revb rev vdd vss replica_ctl_sel
xlk integb idled rep_link vdd vss replica_ctl_link
xsw swapd  swapdb rep_swap vdd vss replica_ctl_buf

*------------------------------------------------------------------------------
* Replica inputs
*------------------------------------------------------------------------------
* Forward, cell A takes tp against mid and cell B mid against tn. Reversed,
* each cell takes the same taps on its other input. Every input rests at mid,
* through its rest resistor, outside the two orientations.
xsa1 tp    ra_p fwd  fwdb vdd vss replica_ctl_tgin
xsa2 restap ra_p fwdb fwd  vdd vss replica_ctl_tgin
xsa3 tp    ra_n rev  revb vdd vss replica_ctl_tgin
xsa4 restan ra_n revb rev  vdd vss replica_ctl_tgin
xsb1 tn    rb_p rev  revb vdd vss replica_ctl_tgin
xsb2 restbp rb_p revb rev  vdd vss replica_ctl_tgin
xsb3 tn    rb_n fwd  fwdb vdd vss replica_ctl_tgin
xsb4 restbn rb_n fwdb fwd  vdd vss replica_ctl_tgin

* The cells' input charge comes through the tap resistance at each step
* open but went straight back to mid at each close, which left 1.5 % of the
* reading behind at typical. A rest resistor of 27 kohm, set at typical,
* returns the charge through a matching rppd path.
xra1 mid restap vss rppd w=1u l=105u b=0
xra2 mid restan vss rppd w=1u l=105u b=0
xrb1 mid restbp vss rppd w=1u l=105u b=0
xrb2 mid restbn vss rppd w=1u l=105u b=0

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
xw10 fwd      vss cparasitic c=10f
xw11 fwdb     vss cparasitic c=10f
xw12 rev      vss cparasitic c=10f
xw13 revb     vss cparasitic c=10f
xw14 rstd     vss cparasitic c=5f
xw15 rstb     vss cparasitic c=5f
xw16 rep_link vss cparasitic c=20f
xw17 rep_swap vss cparasitic c=20f

.ends replica_ctl
