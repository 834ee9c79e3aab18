*==============================================================================
* replica_int.sp  Chopped replica integrator of the calibration
*==============================================================================

*------------------------------------------------------------------------------
* Exchange switch
*------------------------------------------------------------------------------
* 6.8 kohm worst case over 0.44 to 0.86 V at slow, 1.08 V, 0 C. Of the
* lengths swept from 0.13 to 2 um, 0.3 um gives the least resistance for its
* channel charge, because the kit's threshold rises at both ends of that
* range. The channel stays near 25 fF, so the charge carried across Crep at
* each exchange is mostly the cells' own output capacitance.
.subckt replica_int_tgx a b on onb vdd vss
xn1 a on  b vss sg13_lv_nmos w=2u l=0.3u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ lowest threshold near 0.3 um
xp1 a onb b vdd sg13_lv_pmos w=4u l=0.3u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ twice xn1 for the weaker hole mobility
.ends replica_int_tgx

*------------------------------------------------------------------------------
* Control gates
*------------------------------------------------------------------------------
* near-minimum inverter for control lines with a light load
.subckt replica_int_inv in out vdd vss
xn1 out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 out in vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends replica_int_inv

* switch gate driver, edges under 0.5 ns into four switch gates
.subckt replica_int_drv in out vdd vss
xn1 out in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 out in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends replica_int_drv

* Slow inverter of the non-overlap delay. Two in series set the exchange gap,
* 2.3 ns at slow, 1.08 V, 0 C against the 3 ns allowed.
.subckt replica_int_slow in out vdd vss
xn1 out in vss vss sg13_lv_nmos w=0.3u l=1.5u as=0.10p ad=0.10p ps=1.28u pd=1.28u
xp1 out in vdd vdd sg13_lv_pmos w=0.6u l=1.5u as=0.20p ad=0.20p ps=1.88u pd=1.88u
.ends replica_int_slow

* three-input NOR, series PMOS three times the NMOS width
.subckt replica_int_nor3 a b c out vdd vss
xn1 out a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn2 out b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn3 out c vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 p1  a vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp2 p2  b p1  vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xp3 out c p2  vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends replica_int_nor3

*------------------------------------------------------------------------------
* Replica common-mode feedback
*------------------------------------------------------------------------------
* The filter's CMFB has a gain near 1 to vcmfb and no integrator, which left
* the replica common mode 23 mV below mid at fast and 7 mV below at typical.
* This one keeps that amplifier as the fast path, so vcmfb still follows vbn
* at each code step, and adds a slow integrator on Cy that removes the offset
* through Mfy. A single high-gain loop needed over 6 pF of zero capacitor to
* reach 45 degrees.
.subckt replica_int_cmfb vdd vss outp outn vref vcmfb vbn en en_b

* fast path, the filter's CMFB with kpc = 2 and a diode 40 % wider, so the
* fast path alone sits low at every corner and Mfy always has current to add
Xamp vdd vss outp outn vref vcmfb vbn da db cmfb kpc=2 wnd=2.85u

* Slow path, mirrors of both pair branches into Cy, so y falls while the
* common mode is high. At L = 2 um its zero left the loop 36 degrees at the
* code 0 current on the extracted core, so the mirrors are 8 um long and
* carry about 1/16 of the branch current.
XMya na    da    vdd  vdd  sg13_lv_pmos w=0.5u l=8u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMyb y     db    vdd  vdd  sg13_lv_pmos w=0.5u l=8u  as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The NMOS mirror's output sits at y, up to 0.45 V above its input. At
* L = 4 um its drain conductance left the replica 12 mV below mid at fast
* and code 32, and at 16 um it leaves 6 mV.
XMna na    na    vss  vss  sg13_lv_nmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMny y     na    vss  vss  sg13_lv_nmos w=0.5u l=16u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Cy, 2 pF in two parts: 38 % from yt to vdd and 62 % from y to vss. While
* the replica is disabled yt is held at vdd, which turns Mfy off, and y at
* vss. Enabling joins them, so the slow path always wakes at 0.38 vdd, near
* where it settles at every corner. A cold start, with both parts
* discharged, lands at the same point.
Xcyt yt    vdd   cap_cmim w=22.45u l=22.45u
Xcyb y     vss   cap_cmim w=28.65u l=28.65u
XMjn yt    en    y    vss  sg13_lv_nmos w=0.5u l=2u  as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long for low leakage when off
XMpt yt    en    vdd  vdd  sg13_lv_pmos w=0.5u l=2u  as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long for low leakage into yt
XMpb y     en_b  vss  vss  sg13_lv_nmos w=0.5u l=2u  as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ long for low leakage from y

* 0.75 to 1.6 uA over the corners at code 32
XMfy vcmfb yt    vdd  vdd  sg13_lv_pmos w=1u l=4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends replica_int_cmfb

.subckt replica_int vdd vss ra_p ra_n rb_p rb_n rep_p rep_n sense_p sense_n
+ mid itune rep_en link swap

*------------------------------------------------------------------------------
* Replica cells
*------------------------------------------------------------------------------
XgrA vdd vss ra_p ra_n cell_p cell_n vbn_rep vcmfb_rep gm_cell
XgrB vdd vss rb_p rb_n cell_p cell_n vbn_rep vcmfb_rep gm_cell

* The CMFB senses the Crep side, which is never exchanged.
Xcmr vdd vss sense_p sense_n mid vcmfb_rep vbn_rep en en_b replica_int_cmfb

*------------------------------------------------------------------------------
* Output exchange
*------------------------------------------------------------------------------
* Straight: cell_p to rep_p and cell_n to rep_n. Crossed: cell_p to rep_n and
* cell_n to rep_p. Both open while link is low.
Xsp cell_p rep_p straight straight_b vdd vss replica_int_tgx
Xsn cell_n rep_n straight straight_b vdd vss replica_int_tgx
Xxp cell_p rep_n crossed  crossed_b  vdd vss replica_int_tgx
Xxn cell_n rep_p crossed  crossed_b  vdd vss replica_int_tgx

*------------------------------------------------------------------------------
* Non-overlap stage
*------------------------------------------------------------------------------
* A side closes only when swap and its copy through the slow stages agree,
* and opens as soon as swap leaves it, so the exchange breaks before it
* makes by the delay of the slow stages. The stage holds no feedback loop,
* so the operating point has one solution.
Xil  link        link_b      vdd vss replica_int_inv
Xis  swap        swap_b      vdd vss replica_int_inv
Xls1 swap_b      swap_late   vdd vss replica_int_slow
Xls2 swap_late   swap_late_b vdd vss replica_int_slow

Xns  link_b swap   swap_late   straight_set vdd vss replica_int_nor3
Xds1 straight_set  straight_b  vdd vss replica_int_drv
Xds2 straight_b    straight    vdd vss replica_int_drv

Xnx  link_b swap_b swap_late_b crossed_set  vdd vss replica_int_nor3
Xdx1 crossed_set   crossed_b   vdd vss replica_int_drv
Xdx2 crossed_b     crossed     vdd vss replica_int_drv

*------------------------------------------------------------------------------
* Cell-side short in the exchange gap
*------------------------------------------------------------------------------
* The cell outputs are shorted together from the moment straight has opened
* until swap_late rises, one slow stage before crossed closes. The
* differential charge on the cell-side capacitance is then dumped, not
* carried across Crep, which halves the loss at the exchange.
Xnh  straight swap_b swap_late short_set vdd vss replica_int_nor3
Xdh1 short_set     short_b     vdd vss replica_int_drv
Xdh2 short_b       short       vdd vss replica_int_drv
Xsh  cell_p cell_n short short_b vdd vss replica_int_tgx

*------------------------------------------------------------------------------
* Replica enable
*------------------------------------------------------------------------------
* near-minimum inverters, they only switch DC bias lines
XMi1n en_b rep_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi1p en_b rep_en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2n en   en_b   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2p en   en_b   vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pass gate from the tuning line, DC only, L = 0.5 um for low leakage when off
XMtgn vbn_rep en   itune vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtgp vbn_rep en_b itune vdd sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pull-downs while disabled, sized to hold the gate lines at 0 V
XMpd1 vbn_rep   en_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd2 vcmfb_rep en_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

*------------------------------------------------------------------------------
* Crep
*------------------------------------------------------------------------------
* Eleven units and a trim unit per side read 400 mV at the itune that sets
* the filter to 1.00 MHz. The trim takes in compression, droop, the input
* charge at the step edges and the charge carried across at the exchange,
* and is set by the crep_trim review bench at typical.
XCrp01 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp02 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp03 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp04 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp05 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp06 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp07 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp08 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp09 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp10 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp11 rep_p vss cap_cmim w=18.2u l=18.2u
XCrpt  rep_p vss cap_cmim w=17.5u l=17.5u
XCrn01 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn02 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn03 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn04 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn05 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn06 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn07 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn08 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn09 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn10 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn11 rep_n vss cap_cmim w=18.2u l=18.2u
XCrnt  rep_n vss cap_cmim w=17.5u l=17.5u

.ends replica_int
