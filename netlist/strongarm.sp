*==============================================================================
* strongarm.sp  Four-input StrongARM comparator with SR latch
*==============================================================================

.subckt strongarm vdd vss strobe inp1 inn1 inp2 inn2 cmp

*------------------------------------------------------------------------------
* Clock buffer
*------------------------------------------------------------------------------
xbn1 clkb strobe vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum inverter
xbp1 clkb strobe vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum inverter
xbn2 clk  clkb   vss vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives both tails and four precharge gates
xbp2 clk  clkb   vdd vdd sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ drives both tails and four precharge gates

*------------------------------------------------------------------------------
* Tails
*------------------------------------------------------------------------------
* Each pair has its own tail, so pair 2 (gates near vcm-0.2 V) keeps its
* source near vss instead of riding on the source of pair 1.
xt1 s1 clk vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ switch, source of pair 1 within 50 mV of vss
xt2 s2 clk vss vss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ switch, source of pair 2 within 50 mV of vss

*------------------------------------------------------------------------------
* Input pairs
*------------------------------------------------------------------------------
* Pair 1 sits near vcm+0.2 V and pair 2 near vcm-0.2 V, so pair 2 is made
* wider until the two transconductances match at the strobe edge. A replica
* common-mode error then moves the trip point by about a tenth of itself at
* typical, but by a third at slow, where pair 2 is close to threshold.
* L stays at 0.5u because channel charge taken from the drains at the strobe
* edge grows with L and pumped xp and xn above vdd with 4u devices.
xi1p xp inp1 s1 vss sg13_lv_nmos w=48u l=0.5u as=16.3p ad=16.3p ps=96.7u pd=96.7u   $ 24 um2, 1.1 mV pair sigma
xi1n xn inn1 s1 vss sg13_lv_nmos w=48u l=0.5u as=16.3p ad=16.3p ps=96.7u pd=96.7u   $ 24 um2, 1.1 mV pair sigma
xi2p xp inp2 s2 vss sg13_lv_nmos w=68u l=0.5u as=23.1p ad=23.1p ps=136.7u pd=136.7u  $ gm matched to pair 1 at typical
xi2n xn inn2 s2 vss sg13_lv_nmos w=68u l=0.5u as=23.1p ad=23.1p ps=136.7u pd=136.7u  $ gm matched to pair 1 at typical

*------------------------------------------------------------------------------
* Regenerative latch
*------------------------------------------------------------------------------
xln1 lp ln xp  vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2 um2, offset divided by the input gain
xln2 ln lp xn  vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2 um2, offset divided by the input gain
xlp1 lp ln vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2 um2, matched to the NMOS half
xlp2 ln lp vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 2 um2, matched to the NMOS half

*------------------------------------------------------------------------------
* Integration capacitors
*------------------------------------------------------------------------------
* 150 fF on xp and xn lengthens the integration phase, so the input difference
* outweighs the drain share of the channel charge.
xcx1 xp vss cap_cmim w=10u l=10u
xcx2 xn vss cap_cmim w=10u l=10u

*------------------------------------------------------------------------------
* Reference-side kickback capacitors
*------------------------------------------------------------------------------
* inn1 and inp2 take refp and refn, whose source is a resistive reference. Each
* gets 5 pF, as rep_p and rep_n have Crep, so the kickback of the two pairs
* cancels. Without them refp dips by 0.3 V at the strobe edge through 1 kohm and
* the trip point moves beyond 20 mV.
xck1 inn1 vss cap_cmim w=57.7u l=57.7u
xck2 inp2 vss cap_cmim w=57.7u l=57.7u

*------------------------------------------------------------------------------
* Precharge
*------------------------------------------------------------------------------
xpc1 lp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ resets in a few ns of the low half
xpc2 ln clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ resets in a few ns of the low half
xpc3 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ removes memory on the inner nodes
xpc4 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ removes memory on the inner nodes

*------------------------------------------------------------------------------
* Latch node buffers
*------------------------------------------------------------------------------
* lp and ln each drive one inverter whose load never depends on the held
* result. A NAND input on lp directly adds a state-dependent Miller load and
* gave several mV of hysteresis.
xgn1 lpb lp  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum inverter, equal load on lp and ln
xgp1 lpb lp  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum inverter, equal load on lp and ln
xgn2 lnb ln  vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum inverter, equal load on lp and ln
xgp2 lnb ln  vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum inverter, equal load on lp and ln
xgn3 lpd lpb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum inverter
xgp3 lpd lpb vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum inverter
xgn4 lnd lnb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum inverter
xgp4 lnd lnb vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum inverter

*------------------------------------------------------------------------------
* SR latch
*------------------------------------------------------------------------------
* lp falls when the inp side wins and sets cmp. Both held high during
* precharge keep the last result.
xqp1 cmp  lpd  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum NAND
xqp2 cmp  cmpb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum NAND
xqn1 cmp  lpd  nq1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, twice the inverter width
xqn2 nq1  cmpb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, twice the inverter width
xrp1 cmpb lnd  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum NAND
xrp2 cmpb cmp  vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum NAND
xrn1 cmpb lnd  nq2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, twice the inverter width
xrn2 nq2  cmp  vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair, twice the inverter width

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
xw1 xp   vss cparasitic c=3f
xw2 xn   vss cparasitic c=3f
xw3 lp   vss cparasitic c=3f
xw4 ln   vss cparasitic c=3f
xw5 clk  vss cparasitic c=8f
xw6 s1   vss cparasitic c=2f
xw7 s2   vss cparasitic c=2f
xw8 cmp  vss cparasitic c=3f
xw9 cmpb vss cparasitic c=3f

.ends strongarm
