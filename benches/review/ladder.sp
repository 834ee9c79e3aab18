CIRF replica_ctl step ladder taps
*==============================================================================
* ladder.sp  Step ladder tap voltages
*==============================================================================

*------------------------------------------------------------------------------
* Supply and reference
*------------------------------------------------------------------------------
* The reference has 1 kohm of source resistance per side.
vdd vdd 0 {vdd}
vrp refps 0 {0.6*vdd+0.2}
vrn refns 0 {0.6*vdd-0.2}
rrp refps refp 1k
rrn refns refn 1k

*------------------------------------------------------------------------------
* Ladder with the replica inputs in the integrate state, forward step
*------------------------------------------------------------------------------
vhi hi 0 {vdd}
xdut vdd 0 refp refn mid hi 0 hi 0 0 rap ran rbp rbn repp repn link swp replica_ctl
xl1 rap 0 cap_cmim w=5.77u l=5.77u
xl2 ran 0 cap_cmim w=5.77u l=5.77u
xl3 rbp 0 cap_cmim w=5.77u l=5.77u
xl4 rbn 0 cap_cmim w=5.77u l=5.77u
xcp repp 0 cap_cmim w=57.7u l=57.7u
xcn repn 0 cap_cmim w=57.7u l=57.7u

.control
set num_threads=1
op
let tp_mid_mv = (v(xdut.tp) - v(mid))*1e3
let mid_tn_mv = (v(mid) - v(xdut.tn))*1e3
let step_a_mv = (v(rap) - v(ran))*1e3
let step_b_mv = (v(rbp) - v(rbn))*1e3
let mid_offset_mv = (v(mid) - 0.6*v(vdd))*1e3
let iref_ua = -i(vrp)*1e6
echo "tp_mid_mv = $&tp_mid_mv"
echo "mid_tn_mv = $&mid_tn_mv"
echo "step_a_mv = $&step_a_mv"
echo "step_b_mv = $&step_b_mv"
echo "mid_offset_mv = $&mid_offset_mv"
echo "ladder_current_ua = $&iref_ua"
.endc
.end
