CIRF replica_ctl switch resistance and reset residue
*==============================================================================
* switch_sweep.sp  Replica switch resistance and reset residue
*==============================================================================
.include ../../netlist/replica_int.sp

*------------------------------------------------------------------------------
* Supply and reference
*------------------------------------------------------------------------------
vdd vdd 0 {vdd}
vrp refps 0 {0.6*vdd+0.2}
vrn refns 0 {0.6*vdd-0.2}
rrp refps refp 1k
rrn refns refn 1k

*------------------------------------------------------------------------------
* Reset gate resistance
*------------------------------------------------------------------------------
* Reset closed, clamp open. rep_n sits 1 mV above rep_p, so the current
* through the gate gives its resistance at each level.
vhi hi 0 {vdd}
xdc vdd 0 refp refn mid1 hi hi 0 0 0 a1p a1n b1p b1n rp1 rn1 lk1 sw1 replica_ctl
vlev rp1 0 0.65
vdif rn1 rp1 1m

*------------------------------------------------------------------------------
* Input and exchange gate resistance
*------------------------------------------------------------------------------
* Each gate closed, with 1 mV across it at the swept level
xgi lev gi hi 0 vdd 0 replica_ctl_tgin
vgi gi lev 1m
xgx lev gx hi 0 vdd 0 replica_int_tgx
vgx gx lev 1m
vlv lev rp1 0

*------------------------------------------------------------------------------
* Reset and input settling
*------------------------------------------------------------------------------
vrst rsts 0 pwl(0 0 10n 0 11n {vdd} 310n {vdd} 311n 0)
vint ints 0 pwl(0 0 400n 0 401n {vdd} 900n {vdd} 901n 0)
rrst rsts rst 1k
rint ints int 1k
xtr vdd 0 refp refn mid2 hi rst int 0 0 a2p a2n b2p b2n rp2 rn2 lk2 sw2 replica_ctl
xcp rp2 0 cap_cmim w=57.7u l=57.7u
xcn rn2 0 cap_cmim w=57.7u l=57.7u
xl1 a2p 0 cap_cmim w=5.77u l=5.77u
xl2 a2n 0 cap_cmim w=5.77u l=5.77u
xl3 b2p 0 cap_cmim w=5.77u l=5.77u
xl4 b2n 0 cap_cmim w=5.77u l=5.77u
.ic v(rp2)={0.6*vdd+0.2} v(rn2)={0.6*vdd-0.2}

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdif) i(vgi) i(vgx) v(rp2) v(rn2) v(a2p) v(a2n) v(b2p) v(b2n) v(xtr.tp) v(mid2) v(xtr.tn)
dc vlev 0.44 0.86 0.005
let ron = 1e-3/abs(i(vdif))
meas dc ronmax max ron
let ron_max_kohm = ronmax/1e3
echo "ron_max_kohm = $&ron_max_kohm"
let rinput = 1e-3/abs(i(vgi))
meas dc rinmax max rinput
let ron_input_max_kohm = rinmax/1e3
echo "ron_input_max_kohm = $&ron_input_max_kohm"
let rexchange = 1e-3/abs(i(vgx))
meas dc rexmax max rexchange
let ron_exchange_max_kohm = rexmax/1e3
echo "ron_exchange_max_kohm = $&ron_exchange_max_kohm"

tran 0.5n 1000n
let vrep = v(rp2) - v(rn2)
meas tran res_closed find vrep at=309n
meas tran res_open find vrep at=330n
let reset_residue_mv = abs(res_open)*1e3
let reset_closed_mv = abs(res_closed)*1e3
echo "reset_residue_mv = $&reset_residue_mv"
echo "reset_closed_mv = $&reset_closed_mv"

let erra = (v(a2p) - v(a2n)) - (v(xtr.tp) - v(mid2))
let errb = (v(b2p) - v(b2n)) - (v(mid2) - v(xtr.tn))
meas tran ea50 find erra at=450n
meas tran ea100 find erra at=500n
meas tran eb100 find errb at=500n
meas tran stepa find v(xtr.tp) at=500n
let step_error_50ns_uv = abs(ea50)*1e6
let step_error_100ns_uv = max(abs(ea100), abs(eb100))*1e6
echo "step_error_50ns_uv = $&step_error_50ns_uv"
echo "step_error_100ns_uv = $&step_error_100ns_uv"
.endc
.end
