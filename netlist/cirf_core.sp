*==============================================================================
* cirf_core.sp  Leapfrog filter, replica integrator and their CMFB
*==============================================================================
.include gm_cell.sp
.include cmfb.sp
.include replica_int.sp

* Each common-mode loop is closed outside the core: the sense ports carry what
* senses a node (its CMFB and any cell fed from its own node) and are tied to
* the node one level up, so a bench can break every loop on the drawn core.
.subckt cirf_core vdd vss inp inn outp outn vcm mid itune rep_en rep_link rep_swap
+ ra_p ra_n rb_p rb_n rep_p rep_n n1p n1n n2p n2n
+ sense1p sense1n sense2p sense2n sense3p sense3n sense_rp sense_rn

*------------------------------------------------------------------------------
* Tail bias
*------------------------------------------------------------------------------
* The itune net is vbn. The diode is 1.6 tail units wide, so each cell side
* carries itune/1.6 and the DAC's 11-unit base with 63 steps spans the corners.
XMbn1 itune itune vss vss sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u  $ 0.8 tail unit, same L as the tails
XMbn2 itune itune vss vss sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u  $ 0.8 tail unit, same L as the tails

*------------------------------------------------------------------------------
* Node 1
*------------------------------------------------------------------------------
Xg1a vdd vss inp inn n1p n1n itune vcmfb1 gm_cell
Xg1b vdd vss inp inn n1p n1n itune vcmfb1 gm_cell
Xg1c vdd vss sense1p sense1n n1n n1p itune vcmfb1 gm_cell
Xg1d vdd vss n2p n2n n1n n1p itune vcmfb1 gm_cell
Xcm1 vdd vss sense1p sense1n vcm vcmfb1 itune cmfb_node1

*------------------------------------------------------------------------------
* Node 2
*------------------------------------------------------------------------------
Xg2a vdd vss n1p n1n n2p n2n itune vcmfb2 gm_cell
Xg2b vdd vss outp outn n2n n2p itune vcmfb2 gm_cell
Xcm2 vdd vss sense2p sense2n vcm vcmfb2 itune cmfb_node2

*------------------------------------------------------------------------------
* Node 3, the filter output
*------------------------------------------------------------------------------
Xg3a vdd vss n2p n2n outp outn itune vcmfb3 gm_cell
Xg3b vdd vss sense3p sense3n outn outp itune vcmfb3 gm_cell
Xcm3 vdd vss sense3p sense3n vcm vcmfb3 itune cmfb_node3

*------------------------------------------------------------------------------
* Replica integrator
*------------------------------------------------------------------------------
Xrep vdd vss ra_p ra_n rb_p rb_n rep_p rep_n sense_rp sense_rn mid itune rep_en
+    rep_link rep_swap replica_int

*------------------------------------------------------------------------------
* C1, 0.5 pF units per side
*------------------------------------------------------------------------------
* An 18.2 um square unit is 0.5 pF. Eleven units with the cell, sense and wire
* capacitance give Cu = 6 pF.
XC1p01 n1p vss cap_cmim w=18.2u l=18.2u
XC1p02 n1p vss cap_cmim w=18.2u l=18.2u
XC1p03 n1p vss cap_cmim w=18.2u l=18.2u
XC1p04 n1p vss cap_cmim w=18.2u l=18.2u
XC1p05 n1p vss cap_cmim w=18.2u l=18.2u
XC1p06 n1p vss cap_cmim w=18.2u l=18.2u
XC1p07 n1p vss cap_cmim w=18.2u l=18.2u
XC1p08 n1p vss cap_cmim w=18.2u l=18.2u
XC1p09 n1p vss cap_cmim w=18.2u l=18.2u
XC1p10 n1p vss cap_cmim w=18.2u l=18.2u
XC1p11 n1p vss cap_cmim w=18.2u l=18.2u
XC1n01 n1n vss cap_cmim w=18.2u l=18.2u
XC1n02 n1n vss cap_cmim w=18.2u l=18.2u
XC1n03 n1n vss cap_cmim w=18.2u l=18.2u
XC1n04 n1n vss cap_cmim w=18.2u l=18.2u
XC1n05 n1n vss cap_cmim w=18.2u l=18.2u
XC1n06 n1n vss cap_cmim w=18.2u l=18.2u
XC1n07 n1n vss cap_cmim w=18.2u l=18.2u
XC1n08 n1n vss cap_cmim w=18.2u l=18.2u
XC1n09 n1n vss cap_cmim w=18.2u l=18.2u
XC1n10 n1n vss cap_cmim w=18.2u l=18.2u
XC1n11 n1n vss cap_cmim w=18.2u l=18.2u

*------------------------------------------------------------------------------
* C2
*------------------------------------------------------------------------------
* 23 units, twice C1 once the smaller cell load of node 2 is counted
XC2p01 n2p vss cap_cmim w=18.2u l=18.2u
XC2p02 n2p vss cap_cmim w=18.2u l=18.2u
XC2p03 n2p vss cap_cmim w=18.2u l=18.2u
XC2p04 n2p vss cap_cmim w=18.2u l=18.2u
XC2p05 n2p vss cap_cmim w=18.2u l=18.2u
XC2p06 n2p vss cap_cmim w=18.2u l=18.2u
XC2p07 n2p vss cap_cmim w=18.2u l=18.2u
XC2p08 n2p vss cap_cmim w=18.2u l=18.2u
XC2p09 n2p vss cap_cmim w=18.2u l=18.2u
XC2p10 n2p vss cap_cmim w=18.2u l=18.2u
XC2p11 n2p vss cap_cmim w=18.2u l=18.2u
XC2p12 n2p vss cap_cmim w=18.2u l=18.2u
XC2p13 n2p vss cap_cmim w=18.2u l=18.2u
XC2p14 n2p vss cap_cmim w=18.2u l=18.2u
XC2p15 n2p vss cap_cmim w=18.2u l=18.2u
XC2p16 n2p vss cap_cmim w=18.2u l=18.2u
XC2p17 n2p vss cap_cmim w=18.2u l=18.2u
XC2p18 n2p vss cap_cmim w=18.2u l=18.2u
XC2p19 n2p vss cap_cmim w=18.2u l=18.2u
XC2p20 n2p vss cap_cmim w=18.2u l=18.2u
XC2p21 n2p vss cap_cmim w=18.2u l=18.2u
XC2p22 n2p vss cap_cmim w=18.2u l=18.2u
XC2p23 n2p vss cap_cmim w=18.2u l=18.2u
XC2n01 n2n vss cap_cmim w=18.2u l=18.2u
XC2n02 n2n vss cap_cmim w=18.2u l=18.2u
XC2n03 n2n vss cap_cmim w=18.2u l=18.2u
XC2n04 n2n vss cap_cmim w=18.2u l=18.2u
XC2n05 n2n vss cap_cmim w=18.2u l=18.2u
XC2n06 n2n vss cap_cmim w=18.2u l=18.2u
XC2n07 n2n vss cap_cmim w=18.2u l=18.2u
XC2n08 n2n vss cap_cmim w=18.2u l=18.2u
XC2n09 n2n vss cap_cmim w=18.2u l=18.2u
XC2n10 n2n vss cap_cmim w=18.2u l=18.2u
XC2n11 n2n vss cap_cmim w=18.2u l=18.2u
XC2n12 n2n vss cap_cmim w=18.2u l=18.2u
XC2n13 n2n vss cap_cmim w=18.2u l=18.2u
XC2n14 n2n vss cap_cmim w=18.2u l=18.2u
XC2n15 n2n vss cap_cmim w=18.2u l=18.2u
XC2n16 n2n vss cap_cmim w=18.2u l=18.2u
XC2n17 n2n vss cap_cmim w=18.2u l=18.2u
XC2n18 n2n vss cap_cmim w=18.2u l=18.2u
XC2n19 n2n vss cap_cmim w=18.2u l=18.2u
XC2n20 n2n vss cap_cmim w=18.2u l=18.2u
XC2n21 n2n vss cap_cmim w=18.2u l=18.2u
XC2n22 n2n vss cap_cmim w=18.2u l=18.2u
XC2n23 n2n vss cap_cmim w=18.2u l=18.2u

*------------------------------------------------------------------------------
* C3, the 0.5 pF output load outside the core counted in
*------------------------------------------------------------------------------
* ten units, one fewer than C1 for the output load
XC3p01 outp vss cap_cmim w=18.2u l=18.2u
XC3p02 outp vss cap_cmim w=18.2u l=18.2u
XC3p03 outp vss cap_cmim w=18.2u l=18.2u
XC3p04 outp vss cap_cmim w=18.2u l=18.2u
XC3p05 outp vss cap_cmim w=18.2u l=18.2u
XC3p06 outp vss cap_cmim w=18.2u l=18.2u
XC3p07 outp vss cap_cmim w=18.2u l=18.2u
XC3p08 outp vss cap_cmim w=18.2u l=18.2u
XC3p09 outp vss cap_cmim w=18.2u l=18.2u
XC3p10 outp vss cap_cmim w=18.2u l=18.2u
XC3n01 outn vss cap_cmim w=18.2u l=18.2u
XC3n02 outn vss cap_cmim w=18.2u l=18.2u
XC3n03 outn vss cap_cmim w=18.2u l=18.2u
XC3n04 outn vss cap_cmim w=18.2u l=18.2u
XC3n05 outn vss cap_cmim w=18.2u l=18.2u
XC3n06 outn vss cap_cmim w=18.2u l=18.2u
XC3n07 outn vss cap_cmim w=18.2u l=18.2u
XC3n08 outn vss cap_cmim w=18.2u l=18.2u
XC3n09 outn vss cap_cmim w=18.2u l=18.2u
XC3n10 outn vss cap_cmim w=18.2u l=18.2u

*------------------------------------------------------------------------------
* Dummy units, shorted to vss at the array edges
*------------------------------------------------------------------------------
XCd1 vss vss cap_cmim w=18.2u l=18.2u
XCd2 vss vss cap_cmim w=18.2u l=18.2u
XCd3 vss vss cap_cmim w=18.2u l=18.2u
XCd4 vss vss cap_cmim w=18.2u l=18.2u

.ends cirf_core
