*==============================================================================
* gm_cell.sp  Degenerated transconductor unit cell
*==============================================================================

.subckt gm_cell vdd vss inp inn outp outn vbn vcmfb

*------------------------------------------------------------------------------
* Input pair and degeneration
*------------------------------------------------------------------------------
* W*L = 38 um^2 for under 1 mV of pair offset, gm/ID near 13 at 5 uA
XMp1 d1  inp  s1  vss  sg13_lv_nmos w=9.6u l=4u as=3.26p ad=3.26p ps=19.88u pd=19.88u
XMp2 d2  inn  s2  vss  sg13_lv_nmos w=9.6u l=4u as=3.26p ad=3.26p ps=19.88u pd=19.88u

* 23 kohm gives gm*R/2 = 0.75 and Gm = 18.8 uS at typical. A heavier
* degeneration lets the wcs corners saturate Gm near 2/R, and the current
* they then need raises the noise of the loads and runs the slow corner out
* of the DAC. A lighter one costs HD3 at slow transistors with bcs passives,
* where the current is lowest.
Xrdeg s1 s2 vss rppd w=0.5u l=45.8u b=0

*------------------------------------------------------------------------------
* Tail sinks
*------------------------------------------------------------------------------
* the tail unit that cirf_core mirrors from itune
XMt1 s1  vbn  vss  vss  sg13_lv_nmos w=4.8u l=4u as=1.63p ad=1.63p ps=10.28u pd=10.28u
XMt2 s2  vbn  vss  vss  sg13_lv_nmos w=4.8u l=4u as=1.63p ad=1.63p ps=10.28u pd=10.28u

*------------------------------------------------------------------------------
* PMOS loads, mirrored 1:1 to the outputs
*------------------------------------------------------------------------------
* L = 2 um keeps the mirror pole near 45 MHz. Longer devices raise the output
* resistance only slowly and pull the pole below 30 MHz, and the replica does
* not see that lag. There is no source degeneration, because the high-side
* output at mid + 200 mV leaves the mirror less than its own saturation
* voltage at slow, 1.08 V.
XMl1 d1  d1  vdd  vdd  sg13_lv_pmos w=9.6u l=2u as=3.26p ad=3.26p ps=19.88u pd=19.88u
XMl2 d2  d2  vdd  vdd  sg13_lv_pmos w=9.6u l=2u as=3.26p ad=3.26p ps=19.88u pd=19.88u
XMo1 outp d1 vdd  vdd  sg13_lv_pmos w=9.6u l=2u as=3.26p ad=3.26p ps=19.88u pd=19.88u
XMo2 outn d2 vdd  vdd  sg13_lv_pmos w=9.6u l=2u as=3.26p ad=3.26p ps=19.88u pd=19.88u

*------------------------------------------------------------------------------
* Output sinks, cascoded from the tuning line
*------------------------------------------------------------------------------
* The NMOS of this kit gives only 3 to 10 V of Early voltage even at L = 8 um,
* so the sink is cascoded. The cascode gate sits on vbn and needs no bias port
* of its own.
* wide and short, so that the shared source node stays near 0.2 V
XMc1 outp vbn cp  vss  sg13_lv_nmos w=38.4u l=1u as=13.06p ad=13.06p ps=77.48u pd=77.48u
XMc2 outn vbn cn  vss  sg13_lv_nmos w=38.4u l=1u as=13.06p ad=13.06p ps=77.48u pd=77.48u

* tuning share, 35% of the sink so that node 1 can rise from 0 V at power-up
XMs1 cp  vbn  vss  vss  sg13_lv_nmos w=2.16u l=4u as=0.73p ad=0.73p ps=5.00u pd=5.00u
XMs2 cn  vbn  vss  vss  sg13_lv_nmos w=2.16u l=4u as=0.73p ad=0.73p ps=5.00u pd=5.00u

* CMFB share, the other 65%, mirrored from the diode in its node's CMFB
XMf1 cp  vcmfb vss vss  sg13_lv_nmos w=3.12u l=4u as=1.06p ad=1.06p ps=6.92u pd=6.92u
XMf2 cn  vcmfb vss vss  sg13_lv_nmos w=3.12u l=4u as=1.06p ad=1.06p ps=6.92u pd=6.92u

.ends gm_cell
