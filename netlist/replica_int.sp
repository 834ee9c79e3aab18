*==============================================================================
* replica_int.sp  Replica integrator of the calibration
*==============================================================================

.subckt replica_int vdd vss ra_p ra_n rb_p rb_n rep_p rep_n sense_p sense_n
+ mid itune rep_en

*------------------------------------------------------------------------------
* Replica integrator
*------------------------------------------------------------------------------
XgrA vdd vss ra_p ra_n rep_p rep_n vbn_rep vcmfb_rep gm_cell
XgrB vdd vss rb_p rb_n rep_p rep_n vbn_rep vcmfb_rep gm_cell
Xcmr vdd vss sense_p sense_n mid vcmfb_rep vbn_rep cmfb_replica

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
* Eight units read close to 400 mV (406 mV at typical) after 400 ns at the
* itune that sets the filter to 1.00 MHz. The trim includes compression, droop
* and the replica parasitics.
XCrp1 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp2 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp3 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp4 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp5 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp6 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp7 rep_p vss cap_cmim w=18.2u l=18.2u
XCrp8 rep_p vss cap_cmim w=18.2u l=18.2u
XCrn1 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn2 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn3 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn4 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn5 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn6 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn7 rep_n vss cap_cmim w=18.2u l=18.2u
XCrn8 rep_n vss cap_cmim w=18.2u l=18.2u

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
Xw_rp   rep_p     vss cparasitic c=15f
Xw_rn   rep_n     vss cparasitic c=15f
Xw_vbr  vbn_rep   vss cparasitic c=15f
Xw_fbr  vcmfb_rep vss cparasitic c=10f

.ends replica_int
