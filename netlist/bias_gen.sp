*==============================================================================
* bias_gen.sp  Constant-gm reference and common-mode divider
*==============================================================================

*------------------------------------------------------------------------------
* Four PMOS units of the reference mirror
*------------------------------------------------------------------------------
* Each unit is the tune_dac unit source (1u/10u), so vbp sets I_lsb as a plain
* 20:1 mirror ratio with matched narrow-width and length effects.
.subckt bias_gen_pquad vdd g d
xm1 d g vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tune_dac unit copy
xm2 d g vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tune_dac unit copy
xm3 d g vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tune_dac unit copy
xm4 d g vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tune_dac unit copy
.ends bias_gen_pquad

.subckt bias_gen vdd vss vbp vcm

*------------------------------------------------------------------------------
* PMOS diode and mirror
*------------------------------------------------------------------------------
* Twenty units per side carry I_ref = 5 uA, so each unit runs at 0.25 uA.
xpd1 vdd vbp vbp bias_gen_pquad
xpd2 vdd vbp vbp bias_gen_pquad
xpd3 vdd vbp vbp bias_gen_pquad
xpd4 vdd vbp vbp bias_gen_pquad
xpd5 vdd vbp vbp bias_gen_pquad

xpm1 vdd vbp nb bias_gen_pquad
xpm2 vdd vbp nb bias_gen_pquad
xpm3 vdd vbp nb bias_gen_pquad
xpm4 vdd vbp nb bias_gen_pquad
xpm5 vdd vbp nb bias_gen_pquad

*------------------------------------------------------------------------------
* NMOS pair, K = 4
*------------------------------------------------------------------------------
xmn1  nb  nb vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ moderate inversion at 5 uA, L for matching
xmn2a vbp nb nr  vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ one of four copies of xmn1
xmn2b vbp nb nr  vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ one of four copies of xmn1
xmn2c vbp nb nr  vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ one of four copies of xmn1
xmn2d vbp nb nr  vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ one of four copies of xmn1

*------------------------------------------------------------------------------
* Constant-gm resistor
*------------------------------------------------------------------------------
* Width 0.5u, the same as the gm_cell degeneration resistor, so that Gm follows
* the same rppd sheet and width bias.
xrb nr vss vss rppd w=0.5u l=30.5u b=0  $ 15.9 kohm sets I_ref = 5 uA at typical

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* The weak pull-up keeps st high while nb is at zero, and xms1 then pulls
* current from the PMOS diode into the NMOS diode. xms3 is weak, so the kick
* lasts until nb is close to its final value, and then holds st near vss with
* only the pull-up current of about 0.15 uA left.
xms2 st  vss vdd vdd sg13_lv_pmos w=0.3u l=80u as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ long and narrow for a small standing current
xms3 st  nb  vss vss sg13_lv_nmos w=0.3u l=2u  as=0.10p ad=0.10p ps=1.28u pd=1.28u  $ weak, so st stays high until nb is near its final value
xms1 vbp st  nb  vss sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ tens of uA to slew the 15 pF of mirror gates on vbp

*------------------------------------------------------------------------------
* Common-mode divider
*------------------------------------------------------------------------------
* Five equal 100 kohm segments, three below vcm, give 0.6*VDD from 2.4 uA
* with a source resistance of 120 kohm. vcm drives gates only.
xrc1 vss nc1 vss rppd w=0.5u l=192u b=0
xrc2 nc1 nc2 vss rppd w=0.5u l=192u b=0
xrc3 nc2 vcm vss rppd w=0.5u l=192u b=0
xrc4 vcm nc4 vss rppd w=0.5u l=192u b=0
xrc5 nc4 vdd vss rppd w=0.5u l=192u b=0

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
xw1 vbp vss cparasitic c=20f
xw2 nb  vss cparasitic c=5f
xw3 nr  vss cparasitic c=3f
xw4 st  vss cparasitic c=2f
xw5 vcm vss cparasitic c=20f

.ends bias_gen
