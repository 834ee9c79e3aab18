*==============================================================================
* tune_dac.sp  Six-bit current-steering tuning DAC
*==============================================================================

*------------------------------------------------------------------------------
* Unit sources
*------------------------------------------------------------------------------
* The unit is 0.34 uA from vbp, 1.35 times the bias_gen unit. Weighted
* sources are trees of repeated units, so every unit takes its own mismatch
* draw.
.subckt tune_dac_unit vdd vbp d
xm1 d vbp vdd vdd sg13_lv_pmos w=1.35u l=10u as=0.459p ad=0.459p ps=3.38u pd=3.38u  $ 1.35 bias_gen units, long for output resistance
.ends tune_dac_unit

.subckt tune_dac_x2 vdd vbp d
x1 vdd vbp d tune_dac_unit
x2 vdd vbp d tune_dac_unit
.ends tune_dac_x2

.subckt tune_dac_x4 vdd vbp d
x1 vdd vbp d tune_dac_x2
x2 vdd vbp d tune_dac_x2
.ends tune_dac_x4

.subckt tune_dac_x8 vdd vbp d
x1 vdd vbp d tune_dac_x4
x2 vdd vbp d tune_dac_x4
.ends tune_dac_x8

.subckt tune_dac_x16 vdd vbp d
x1 vdd vbp d tune_dac_x8
x2 vdd vbp d tune_dac_x8
.ends tune_dac_x16

.subckt tune_dac_x32 vdd vbp d
x1 vdd vbp d tune_dac_x16
x2 vdd vbp d tune_dac_x16
.ends tune_dac_x32

* Two units in series give half the unit current with the same device.
.subckt tune_dac_half vdd vbp d
xm1 nh vbp vdd vdd sg13_lv_pmos w=1.35u l=10u as=0.459p ad=0.459p ps=3.38u pd=3.38u  $ upper unit of the stack
xm2 d  vbp nh  vdd sg13_lv_pmos w=1.35u l=10u as=0.459p ad=0.459p ps=3.38u pd=3.38u  $ lower unit of the stack
.ends tune_dac_half

*------------------------------------------------------------------------------
* Steering cell
*------------------------------------------------------------------------------
* The source is switched between itune and vss and never turns off. The code
* line is buffered by an inverter pair, whose two outputs drive the two
* switches.
.subckt tune_dac_steer vdd vss code s itune wsw=1u
xn1 cb code vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum inverter
xp1 cb code vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum inverter
xn2 cd cb   vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ minimum inverter
xp2 cd cb   vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ minimum inverter
xs1 itune cb s vdd sg13_lv_pmos w={wsw} l=0.5u as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*(wsw+0.34e-6)} pd={2*(wsw+0.34e-6)}  $ width scaled with weight, L=0.5u to limit leakage when off
xs2 vss   cd s vdd sg13_lv_pmos w={wsw} l=0.5u as={wsw*0.34e-6} ad={wsw*0.34e-6} ps={2*(wsw+0.34e-6)} pd={2*(wsw+0.34e-6)}  $ same as xs1 so the source sees one drain voltage
xw1 cb vss cparasitic c=2f
xw2 cd vss cparasitic c=2f
.ends tune_dac_steer

.subckt tune_dac vdd vss vbp code0 code1 code2 code3 code4 code5 half itune

*------------------------------------------------------------------------------
* Base current, 8 units
*------------------------------------------------------------------------------
* The base switch is held on, so the base units see the same drain voltage as
* the steered ones. Gm follows the tail current only to the power 0.33, so
* the extracted core spans 4.7:1 in current from fast to slow. Eight units
* put the fast corner near code 6 and the slow corner near code 57.
xb8 vdd vbp sb tune_dac_x8
xsb itune vss sb vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ always on, sized as the bit 4 switch

*------------------------------------------------------------------------------
* Weighted bits
*------------------------------------------------------------------------------
xu0 vdd vbp s0 tune_dac_unit
xu1 vdd vbp s1 tune_dac_x2
xu2 vdd vbp s2 tune_dac_x4
xu3 vdd vbp s3 tune_dac_x8
xu4 vdd vbp s4 tune_dac_x16
xu5 vdd vbp s5 tune_dac_x32
xuh vdd vbp sh tune_dac_half

xt0 vdd vss code0 s0 itune tune_dac_steer wsw=0.5u
xt1 vdd vss code1 s1 itune tune_dac_steer wsw=0.5u
xt2 vdd vss code2 s2 itune tune_dac_steer wsw=1u
xt3 vdd vss code3 s3 itune tune_dac_steer wsw=2u
xt4 vdd vss code4 s4 itune tune_dac_steer wsw=4u
xt5 vdd vss code5 s5 itune tune_dac_steer wsw=8u
xth vdd vss half  sh itune tune_dac_steer wsw=0.5u

*------------------------------------------------------------------------------
* Wire loads
*------------------------------------------------------------------------------
xw1 itune vss cparasitic c=30f
xw2 vbp   vss cparasitic c=30f
xw3 sb    vss cparasitic c=5f
xw4 s5    vss cparasitic c=10f
xw5 s4    vss cparasitic c=6f

.ends tune_dac
