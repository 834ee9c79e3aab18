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
* Pair 1 sits 0.4 V above pair 2. With a plain switch tail it would run in strong
* inversion at a low gm/ID, and the latch NMOS offset would reach the input almost
* undivided. Its tail current is therefore set by xc1 and xc2, whose gates are
* those of pair 2, so both pairs run at the same inversion level at every
* corner and their gm stay equal.
xt1 s1 clk t1  vss sg13_lv_nmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ switch, same as xt2
xt2 s2 clk vss vss sg13_lv_nmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ switch, source of pair 2 within 10 mV of vss
xc1 t1 inp2 vss vss sg13_lv_nmos w=7.8u l=1u as=2.65p ad=2.65p ps=16.3u pd=16.3u  $ pair 1 gm equal to pair 2 gm, L = 1u tracks pair 2 over corners
xc2 t1 inn2 vss vss sg13_lv_nmos w=7.8u l=1u as=2.65p ad=2.65p ps=16.3u pd=16.3u  $ same load and kickback as xc1 on the other input

* s1 floats up to the pair 1 gates during precharge. t1 is held at vss by xc1
* and xc2 meanwhile, so the 96 fF here pulls s1 down to its operating point by
* charge sharing at the strobe edge. Without it pair 1 starts late, and the
* trip point moves by a third of any replica common-mode error.
xct t1 vss cap_cmim w=8u l=8u

*------------------------------------------------------------------------------
* Input pairs
*------------------------------------------------------------------------------
* All four devices are equal and carry about equal current. L = 4u lowers the
* threshold for pair 2 at 0.45 V (slow, 1.08 V, 0 C) and makes the fixed 2 nm
* length mismatch small.
xi1p xp inp1 s1 vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.7u pd=20.7u  $ 40 um2, 0.6 mV threshold sigma
xi1n xn inn1 s1 vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.7u pd=20.7u  $ 40 um2, 0.6 mV threshold sigma
xi2p xp inp2 s2 vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.7u pd=20.7u  $ 40 um2, 0.6 mV threshold sigma
xi2n xn inn2 s2 vss sg13_lv_nmos w=10u l=4u as=3.4p ad=3.4p ps=20.7u pd=20.7u  $ 40 um2, 0.6 mV threshold sigma

*------------------------------------------------------------------------------
* Regenerative latch
*------------------------------------------------------------------------------
xln1 lp ln xp  vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ 8 um2, largest remaining offset term
xln2 ln lp xn  vss sg13_lv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u  $ 8 um2, largest remaining offset term
xlp1 lp ln vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long, as its length error unbalances lp and ln
xlp2 ln lp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long, as its length error unbalances lp and ln

*------------------------------------------------------------------------------
* Integration capacitors
*------------------------------------------------------------------------------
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
xpc1 lp clk vdd vdd sg13_lv_pmos w=1u l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long, as its length error loads lp
xpc2 ln clk vdd vdd sg13_lv_pmos w=1u l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long, as its length error loads ln
xpc3 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ short, little charge into xp at the edge
xpc4 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ short, little charge into xn at the edge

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
xw10 t1  vss cparasitic c=2f

.ends strongarm
