CIRF gm_cell transconductance and output resistance against itune
*==============================================================================
* gm_sweep.sp  Unit-cell Gm and output resistance over itune
*==============================================================================
.include ../../netlist/cirf_core.sp

.param vcm_dc = {0.6*vdd}
Vsup vdd 0 {vdd}

* five tail units as the diode, so each cell side carries Itune/5
Itune vdd vbn 20u
XMb1 vbn vbn 0 0 sg13_lv_nmos w=4.8u l=4u as=1.63p ad=1.63p ps=10.28u pd=10.28u
XMb2 vbn vbn 0 0 sg13_lv_nmos w=4.8u l=4u as=1.63p ad=1.63p ps=10.28u pd=10.28u
XMb3 vbn vbn 0 0 sg13_lv_nmos w=4.8u l=4u as=1.63p ad=1.63p ps=10.28u pd=10.28u
XMb4 vbn vbn 0 0 sg13_lv_nmos w=4.8u l=4u as=1.63p ad=1.63p ps=10.28u pd=10.28u
XMb5 vbn vbn 0 0 sg13_lv_nmos w=4.8u l=4u as=1.63p ad=1.63p ps=10.28u pd=10.28u

* inputs at vcm through 1 kohm, differential AC of 1 V
Vcm  vcm 0 {vcm_dc}
Vip  ip  vcm DC 0 AC 0.5
Vin  in  vcm DC 0 AC -0.5
Rip  ip  inp 1k
Rin  in  inn 1k

* outputs held at vcm, optionally driven differentially
Vop  outp_s vcm DC 0 AC 0
Von  outn_s vcm DC 0 AC 0
Rop  outp_s outp 1
Ron  outn_s outn 1

* Bench CMFB: vcmfb is set at DC so that no common-mode current flows into the
* output sources. The 1 F filter keeps it still in the .ac runs.
Bfb  fbx 0 V = 0.45 + 0.4*tanh(2.5e7*(i(Vop) + i(Von)))
Rfb  fbx vcmfb 1Meg
Cfb  vcmfb 0 1

Xdut vdd 0 inp inn outp outn vbn vcmfb gm_cell

.control
set noaskquit
let ivals = vector(12)
compose ivals values 5u 7.5u 10u 12.5u 16u 20u 25u 32u 40u 45u 50u 60u
let gmv = ivals * 0
let routv = ivals * 0
let n = length(ivals)
let k = 0
while k < n
  let iset = ivals[k]
  alter Itune dc = iset
  alter Vip ac = 0.5
  alter Vin ac = -0.5
  alter Vop ac = 0
  alter Von ac = 0
  ac lin 1 1k 1k
  let gtmp = real(i(Vop))
  let gmv[k] = gtmp
  alter Vip ac = 0
  alter Vin ac = 0
  alter Vop ac = 0.5
  alter Von ac = -0.5
  ac lin 1 1k 1k
  let rtmp = real(i(Vop))
  let routv[k] = 0.5 / abs(rtmp)
  let k = k + 1
end
let gm_us = gmv * 1e6
let rout_mohm = routv * 1e-6
print ivals gm_us rout_mohm

* figures at 2, 4 and 8 uA per cell side (tail 4, 8 and 16 uA)
let gm_us_at_side2ua = gm_us[2]
let gm_us_at_side4ua = gm_us[5]
let gm_us_at_side8ua = gm_us[8]
let rout_mohm_at_side4ua = rout_mohm[5]
let rout_mohm_at_side8ua = rout_mohm[8]
let gm_exponent = ln(gm_us[8] / gm_us[2]) / ln(4)
let gm_exponent_local = ln(gm_us[6] / gm_us[4]) / ln(25 / 16)
echo "gm_us_at_side2ua = $&gm_us_at_side2ua"
echo "gm_us_at_side4ua = $&gm_us_at_side4ua"
echo "gm_us_at_side8ua = $&gm_us_at_side8ua"
echo "rout_mohm_at_side4ua = $&rout_mohm_at_side4ua"
echo "rout_mohm_at_side8ua = $&rout_mohm_at_side8ua"
echo "gm_exponent = $&gm_exponent"
echo "gm_exponent_local = $&gm_exponent_local"
.endc

.end
