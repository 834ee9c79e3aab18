*==============================================================================
* gm_cell.sp  Degenerated transconductor unit cell
*==============================================================================

.subckt gm_cell vdd vss inp inn outp outn vbn vcmfb

*------------------------------------------------------------------------------
* Input pair and degeneration
*------------------------------------------------------------------------------
* W*L = 32 um^2 for about 1 mV of pair offset, gm/ID near 14 at 4 uA
XMp1 d1  inp  s1  vss  sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMp2 d2  inn  s2  vss  sg13_lv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* 40 kohm sets gm*R/2 near 1.1 and Gm = 12.6 uS at the calibrated current
Xrdeg s1 s2 vss rppd w=0.5u l=78u b=0

*------------------------------------------------------------------------------
* Tail sinks
*------------------------------------------------------------------------------
* same unit as the tails that cirf_core mirrors from itune
XMt1 s1  vbn  vss  vss  sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2 s2  vbn  vss  vss  sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*------------------------------------------------------------------------------
* PMOS loads, mirrored 1:1 to the outputs
*------------------------------------------------------------------------------
* L = 2 um is the one mirror length for both the pole and the output
* resistance. Longer devices raise the 4 Mohm of the mirror output at 4 uA
* only slowly and pull the mirror pole below 30 MHz, so the integrator phase
* is set by the balance of the two.
XMl1 d1  d1  vdd  vdd  sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMl2 d2  d2  vdd  vdd  sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMo1 outp d1 vdd  vdd  sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMo2 outn d2 vdd  vdd  sg13_lv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

*------------------------------------------------------------------------------
* Output sinks, cascoded from the tuning line
*------------------------------------------------------------------------------
* The NMOS of this kit gives only 3 to 10 V of Early voltage even at L = 8 um,
* so the sink is cascoded. The cascode gate sits on vbn and needs no bias port
* of its own. The sink reaches about 17 Mohm at 4 uA.
* wide and short, so that the shared source node stays near 0.18 V
XMc1 outp vbn cp  vss  sg13_lv_nmos w=32u l=1u as=10.9p ad=10.9p ps=64.7u pd=64.7u
XMc2 outn vbn cn  vss  sg13_lv_nmos w=32u l=1u as=10.9p ad=10.9p ps=64.7u pd=64.7u

* tuning share, 35% of the sink so that node 1 can rise from 0 V at power-up
XMs1 cp  vbn  vss  vss  sg13_lv_nmos w=1.8u l=4u as=0.61p ad=0.61p ps=4.28u pd=4.28u
XMs2 cn  vbn  vss  vss  sg13_lv_nmos w=1.8u l=4u as=0.61p ad=0.61p ps=4.28u pd=4.28u

* CMFB share, the other 65%, mirrored from the diode in its node's CMFB
XMf1 cp  vcmfb vss vss  sg13_lv_nmos w=2.6u l=4u as=0.88p ad=0.88p ps=5.88u pd=5.88u
XMf2 cn  vcmfb vss vss  sg13_lv_nmos w=2.6u l=4u as=0.88p ad=0.88p ps=5.88u pd=5.88u

*------------------------------------------------------------------------------
* Estimated wire loads
*------------------------------------------------------------------------------
Xw_d1  d1  vss cparasitic c=4f
Xw_d2  d2  vss cparasitic c=4f
Xw_s1  s1  vss cparasitic c=3f
Xw_s2  s2  vss cparasitic c=3f
Xw_op  outp vss cparasitic c=6f
Xw_on  outn vss cparasitic c=6f

.ends gm_cell
