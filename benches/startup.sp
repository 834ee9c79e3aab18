CIRF bias_gen start-up from a supply ramp
*==============================================================================
* startup.sp  Bias start-up from a 1 us supply ramp
*==============================================================================

*------------------------------------------------------------------------------
* Supply ramp
*------------------------------------------------------------------------------
vdd vdd 0 pwl(0 0 1u {vdd})

*------------------------------------------------------------------------------
* Bias and DAC at code 18
*------------------------------------------------------------------------------
xbias vdd 0 vbp vcm bias_gen
xdac vdd 0 vbp 0 vdd 0 0 vdd 0 0 itune tune_dac
vam itune id 0
xmd id id 0 0 sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

*------------------------------------------------------------------------------
* Reference current monitor
*------------------------------------------------------------------------------
* One copy of a bias diode unit with its drain held at vbp, so it carries
* I_ref/20 at the diode's own bias.
xmon mon vbp vdd vdd sg13_lv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vmon mon monx 0
emon monx 0 vbp 0 1

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vmon) i(vam) v(vcm) v(vbp) i(vdd)
tran 5n 10u
meas tran imon3 find i(vmon) at=3u
meas tran imon10 find i(vmon) at=10u
meas tran itune10 find i(vam) at=10u
meas tran vcm10 find v(vcm) at=10u
meas tran vbp10 find v(vbp) at=10u
meas tran idd10 avg i(vdd) from=9u to=10u
let iref_ua = imon3*20e6
let iref_final_ua = imon10*20e6
let itune_ua = itune10*1e6
let vcm_v = vcm10
let vbp_v = vbp10
let idd_ua = -idd10*1e6
echo "iref_ua = $&iref_ua"
echo "iref_final_ua = $&iref_final_ua"
echo "itune_ua = $&itune_ua"
echo "vcm_v = $&vcm_v"
echo "vbp_v = $&vbp_v"
echo "idd_ua = $&idd_ua"
.endc
.end
