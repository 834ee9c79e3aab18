CIRF replica reading against the filter cutoff, with saturation margins
*==============================================================================
* replica_window.sp  Replica tracking and device headroom at one code
*==============================================================================
.include ../../netlist/cirf_analog.sp

Xanalog vdd 0 inp inn outp outn vcm refp refn code0 code1 code2 code3 code4 code5
+       half rep_en rep_rst integ idle swap strobe cmp cirf_analog

Vsup   vdd 0  {vdd}

*------------------------------------------------------------------------------
* Code under test
*------------------------------------------------------------------------------
* The half-LSB source stays off in both analyses, so the replica and the
* filter see the same tuning current.
.param code = 30
Vcode0 code0 0  {vdd*(floor(code/1) - 2*floor(code/2))}
Vcode1 code1 0  {vdd*(floor(code/2) - 2*floor(code/4))}
Vcode2 code2 0  {vdd*(floor(code/4) - 2*floor(code/8))}
Vcode3 code3 0  {vdd*(floor(code/8) - 2*floor(code/16))}
Vcode4 code4 0  {vdd*(floor(code/16) - 2*floor(code/32))}
Vcode5 code5 0  {vdd*(floor(code/32) - 2*floor(code/64))}
Vhalf  half 0   0
Vstrb  strobe 0 0
Ccmp   cmp 0  10f

*------------------------------------------------------------------------------
* Replica controls
*------------------------------------------------------------------------------
* With on = 0 every control rests low, as after done: replica disabled and
* clamped. With on = 1 the lines follow the first window of cal_sar (chopped,
* outputs exchanged at 550 ns, window closed at 800 ns, strobe at 851.2 ns).
.param on = 0
Vrepen rep_en 0  {vdd*on}
Vrst   rep_rst 0 PWL(0n {vdd*on} 300.2n {vdd*on} 300.7n 0)
Vinteg integ 0   PWL(0n 0 300.2n 0 300.7n {vdd*on} 800.2n {vdd*on} 800.7n 0)
Vidle  idle 0    PWL(0n 0 500.2n 0 500.7n {vdd*on} 600.2n {vdd*on} 600.7n 0
+          800.2n 0 800.7n {vdd*on})
Vswap  swap 0    PWL(0n 0 550.2n 0 550.7n {vdd*on} 850.2n {vdd*on} 850.7n 0)

* reference of 400 mV about vcm through the driver's 1 kohm
Brefp  refp_drive 0  V = V(vcm) + 0.2
Brefn  refn_drive 0  V = V(vcm) - 0.2
Rrefp  refp_drive refp  1k
Rrefn  refn_drive refn  1k

*------------------------------------------------------------------------------
* Filter input and load
*------------------------------------------------------------------------------
Vdiff  diff 0  DC 0 AC 1
Binp   inp_drive 0  V = V(vcm) + 0.5*V(diff)
Binn   inn_drive 0  V = V(vcm) - 0.5*V(diff)
Rinp   inp_drive inp  1k
Rinn   inn_drive inn  1k
Cloadp outp 0  0.5p
Cloadn outn 0  0.5p

.param vstart = {0.6*vdd}
.nodeset v(vcm)=vstart v(xanalog.mid)=vstart
.nodeset v(xanalog.n1p)=vstart v(xanalog.n1n)=vstart
.nodeset v(xanalog.n2p)=vstart v(xanalog.n2n)=vstart
.nodeset v(outp)=vstart v(outn)=vstart
.nodeset v(xanalog.rep_p)=vstart v(xanalog.rep_n)=vstart
.nodeset v(xanalog.xcore.xrep.cell_p)=vstart v(xanalog.xcore.xrep.cell_n)=vstart
.nodeset v(xanalog.vbp)={vdd-0.6} v(xanalog.xbias.nb)=0.35

* At high codes the filter also rests with node 2 and the output near 0 V,
* and at slow, 85 C, code 59 the operating point fell there without a start
* on the CMFB outputs. The node common modes are printed to show which
* state was found.
.nodeset v(xanalog.xcore.vcmfb1)=0.45 v(xanalog.xcore.vcmfb2)=0.45
.nodeset v(xanalog.xcore.vcmfb3)=0.45

.control
set noaskquit
set table = window_devices.txt
echo "instance device group vds_mv vdsat_mv margin_mv vgs_mv ids_ua" > $table

* every device of the cell, its group and its model
set devices = ( xmp1 xmp2 xmt1 xmt2 xml1 xml2 xmo1 xmo2 xmc1 xmc2 xms1 xms2 xmf1 xmf2 )
set groups  = ( pair pair tail tail load load mirror mirror cascode cascode sink sink sink sink )
set models  = ( nsg13_lv_nmos nsg13_lv_nmos nsg13_lv_nmos nsg13_lv_nmos
+               nsg13_lv_pmos nsg13_lv_pmos nsg13_lv_pmos nsg13_lv_pmos
+               nsg13_lv_nmos nsg13_lv_nmos nsg13_lv_nmos nsg13_lv_nmos
+               nsg13_lv_nmos nsg13_lv_nmos )

*==============================================================================
* Filter at the code, replica off
*==============================================================================
op
let node1_cm_mv = 1000*((v(xanalog.n1p) + v(xanalog.n1n))/2 - v(vcm))
let node2_cm_mv = 1000*((v(xanalog.n2p) + v(xanalog.n2n))/2 - v(vcm))
let node3_cm_mv = 1000*((v(outp) + v(outn))/2 - v(vcm))
echo "node1_cm_mv = $&node1_cm_mv"
echo "node2_cm_mv = $&node2_cm_mv"
echo "node3_cm_mv = $&node3_cm_mv"

* the first cell on each node
foreach group pair tail load mirror cascode sink
  let worst_$group = 10
end
foreach cell xg1a xg2a xg3a
  set index = 0
  foreach dev $devices
    let next = $index + 1
    set index = "$&next"
    set group = $groups[$index]
    set model = $models[$index]
    let vds  = @n.xanalog.xcore.{$cell}.{$dev}.{$model}[vds]
    let vdss = @n.xanalog.xcore.{$cell}.{$dev}.{$model}[vdss]
    let vgs  = @n.xanalog.xcore.{$cell}.{$dev}.{$model}[vgs]
    let ids  = @n.xanalog.xcore.{$cell}.{$dev}.{$model}[ids]
    let margin = vds - vdss
    let vds_mv = 1000*vds
    let vdss_mv = 1000*vdss
    let margin_mv = 1000*margin
    let vgs_mv = 1000*vgs
    let ids_ua = 1e6*abs(ids)
    echo "$cell $dev $group $&vds_mv $&vdss_mv $&margin_mv $&vgs_mv $&ids_ua" >> $table
    if margin < worst_$group
      let worst_$group = margin
    end
  end
end
foreach group pair tail load mirror cascode sink
  let worst_mv = 1000*worst_$group
  echo "filter_{$group}_mv = $&worst_mv"
end

* cutoff, -3 dB against the gain at 10 kHz
ac dec 40 10k 10meg
let gdb = db(v(outp) - v(outn))
meas ac dc_gain_db find gdb at=10k
let threshold = dc_gain_db - 3
meas ac f3 when gdb=threshold fall=1
let fc_mhz = f3/1e6
echo "fc_mhz = $&fc_mhz"
set fc = "$&fc_mhz"

*==============================================================================
* Replica window
*==============================================================================
alterparam on = 1
reset
save v(vdd) v(xanalog.rep_p) v(xanalog.rep_n) v(refp) v(refn) v(xanalog.mid)
save v(xanalog.xcore.xrep.cell_p) v(xanalog.xcore.xrep.cell_n)
foreach cell xgra xgrb
  save v(xanalog.xcore.xrep.{$cell}.s1) v(xanalog.xcore.xrep.{$cell}.s2)
  save v(xanalog.xcore.xrep.{$cell}.cp) v(xanalog.xcore.xrep.{$cell}.cn)
  set index = 0
  foreach dev $devices
    let next = $index + 1
    set index = "$&next"
    set model = $models[$index]
    foreach param vds vdss vgs ids
      save @n.xanalog.xcore.xrep.{$cell}.{$dev}.{$model}[{$param}]
    end
  end
end
tran 1n 0.86u 0 5n

* Values are interpolated between the time points around each instant,
* because a .meas would print every one of them as a figure.
let t_end = 799n
let k_end = mean(time le t_end)*length(time) - 1
let w_end = (t_end - time[k_end])/(time[k_end+1] - time[k_end])
let t_strobe = 851.2n
let k_strobe = mean(time le t_strobe)*length(time) - 1
let w_strobe = (t_strobe - time[k_strobe])/(time[k_strobe+1] - time[k_strobe])

* reading and reference at the strobe
let x = v(xanalog.rep_p) - v(xanalog.rep_n)
let reading = x[k_strobe] + w_strobe*(x[k_strobe+1] - x[k_strobe])
let x = v(refp) - v(refn)
let reference = x[k_strobe] + w_strobe*(x[k_strobe+1] - x[k_strobe])
let reading_mv = 1000*reading
let reference_mv = 1000*reference
let tracking = (reading/reference)/$fc
let tracking_pct_error = 100*(tracking - 1)
echo "reading_mv = $&reading_mv"
echo "reference_mv = $&reference_mv"
echo "tracking_pct_error = $&tracking_pct_error"

* replica nodes at the end of the window
let x = v(vdd)
let vdd_v = x[k_end] + w_end*(x[k_end+1] - x[k_end])
let x = v(xanalog.mid)
let mid_v = x[k_end] + w_end*(x[k_end+1] - x[k_end])
let x = v(xanalog.rep_p) - v(xanalog.rep_n)
let window_end_mv = 1000*(x[k_end] + w_end*(x[k_end+1] - x[k_end]))
let x = (v(xanalog.rep_p) + v(xanalog.rep_n))/2 - v(xanalog.mid)
let rep_cm_mv = 1000*(x[k_end] + w_end*(x[k_end+1] - x[k_end]))
echo "rep_cm_mv = $&rep_cm_mv"
echo "end mid_v $&mid_v" >> $table
echo "end reading_mv $&window_end_mv" >> $table
let source_low_v = 10
let cascode_source_low_v = 10
foreach node cell_p cell_n xgra.s1 xgra.s2 xgrb.s1 xgrb.s2 xgra.cp xgra.cn xgrb.cp xgrb.cn
  let x = v(xanalog.xcore.xrep.{$node})
  let node_v = x[k_end] + w_end*(x[k_end+1] - x[k_end])
  echo "node xrep.$node $&node_v" >> $table
end
foreach cell xgra xgrb
  foreach side s1 s2
    let x = v(xanalog.xcore.xrep.{$cell}.{$side})
    let node_v = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    if node_v < source_low_v
      let source_low_v = node_v
    end
  end
  foreach side cp cn
    let x = v(xanalog.xcore.xrep.{$cell}.{$side})
    let node_v = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    if node_v < cascode_source_low_v
      let cascode_source_low_v = node_v
    end
  end
end
let x = v(xanalog.xcore.xrep.cell_p)
let cell_p_v = x[k_end] + w_end*(x[k_end+1] - x[k_end])
let x = v(xanalog.xcore.xrep.cell_n)
let cell_n_v = x[k_end] + w_end*(x[k_end+1] - x[k_end])
echo "cell_p_v = $&cell_p_v"
echo "cell_n_v = $&cell_n_v"
echo "end source_low_v $&source_low_v" >> $table
echo "end cascode_source_low_v $&cascode_source_low_v" >> $table

* both replica cells at the end of the window
foreach group pair tail load mirror cascode sink
  let worst_$group = 10
end
foreach cell xgra xgrb
  set index = 0
  foreach dev $devices
    let next = $index + 1
    set index = "$&next"
    set group = $groups[$index]
    set model = $models[$index]
    foreach param vds vdss vgs ids
      let x = @n.xanalog.xcore.xrep.{$cell}.{$dev}.{$model}[{$param}]
      let {$param}_end = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    end
    let margin = vds_end - vdss_end
    let vds_mv = 1000*vds_end
    let vdss_mv = 1000*vdss_end
    let margin_mv = 1000*margin
    let vgs_mv = 1000*vgs_end
    let ids_ua = 1e6*abs(ids_end)
    echo "xrep.$cell $dev $group $&vds_mv $&vdss_mv $&margin_mv $&vgs_mv $&ids_ua" >> $table
    if margin < worst_$group
      let worst_$group = margin
    end
  end
end
foreach group pair tail load mirror cascode sink
  let worst_mv = 1000*worst_$group
  echo "rep_{$group}_mv = $&worst_mv"
end

*------------------------------------------------------------------------------
* Headroom chain
*------------------------------------------------------------------------------
* From the worst tail up through its pair, and from the worst mirror output
* down to mid. The pair's gate sits at its V_GS above the tail's V_DS, and
* the mirror output at its V_SD below vdd, so the chain's margin is the sum
* of the two devices' own margins.
let chain_tail = 10
let chain_mirror = 10
foreach cell xgra xgrb
  foreach side 1 2
    let x = @n.xanalog.xcore.xrep.{$cell}.xmt{$side}.nsg13_lv_nmos[vds]
    let tail_vds = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    let x = @n.xanalog.xcore.xrep.{$cell}.xmt{$side}.nsg13_lv_nmos[vdss]
    let tail_vdss = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    let x = @n.xanalog.xcore.xrep.{$cell}.xmp{$side}.nsg13_lv_nmos[vgs]
    let pair_vgs = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    if tail_vds - tail_vdss < chain_tail
      let chain_tail = tail_vds - tail_vdss
      let chain_tail_vdsat = tail_vdss
      let chain_pair_vgs = pair_vgs
      let chain_input_swing = mid_v - (pair_vgs + tail_vds)
    end
    let x = @n.xanalog.xcore.xrep.{$cell}.xmo{$side}.nsg13_lv_pmos[vds]
    let mirror_vsd = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    let x = @n.xanalog.xcore.xrep.{$cell}.xmo{$side}.nsg13_lv_pmos[vdss]
    let mirror_vsds = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    if mirror_vsd - mirror_vsds < chain_mirror
      let chain_mirror = mirror_vsd - mirror_vsds
      let chain_mirror_vsdsat = mirror_vsds
      let chain_output_swing = vdd_v - mirror_vsd - mid_v
    end
  end
end
let chain_sum = chain_tail_vdsat + chain_input_swing + chain_pair_vgs + chain_output_swing
+               + chain_mirror_vsdsat
let chain_tail_vdsat_mv = 1000*chain_tail_vdsat
let chain_input_swing_mv = 1000*chain_input_swing
let chain_pair_vgs_mv = 1000*chain_pair_vgs
let chain_output_swing_mv = 1000*chain_output_swing
let chain_mirror_vsdsat_mv = 1000*chain_mirror_vsdsat
let chain_margin_mv = 1000*(vdd_v - chain_sum)
echo "chain_tail_vdsat_mv = $&chain_tail_vdsat_mv"
echo "chain_input_swing_mv = $&chain_input_swing_mv"
echo "chain_pair_vgs_mv = $&chain_pair_vgs_mv"
echo "chain_output_swing_mv = $&chain_output_swing_mv"
echo "chain_mirror_vsdsat_mv = $&chain_mirror_vsdsat_mv"
echo "end chain_margin_mv $&chain_margin_mv" >> $table

* The input branch (diode load, pair and tail from vdd) has a margin that
* the input common mode only shares out between the pair and the tail.
let branch = 10
foreach cell xgra xgrb
  foreach side 1 2
    let x = @n.xanalog.xcore.xrep.{$cell}.xml{$side}.nsg13_lv_pmos[vgs]
    let load_vsg = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    let x = @n.xanalog.xcore.xrep.{$cell}.xmp{$side}.nsg13_lv_nmos[vdss]
    let pair_vdss = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    let x = @n.xanalog.xcore.xrep.{$cell}.xmt{$side}.nsg13_lv_nmos[vdss]
    let tail_vdss = x[k_end] + w_end*(x[k_end+1] - x[k_end])
    if vdd_v - load_vsg - pair_vdss - tail_vdss < branch
      let branch = vdd_v - load_vsg - pair_vdss - tail_vdss
      let branch_load_vsg_mv = 1000*load_vsg
      let branch_pair_vdsat_mv = 1000*pair_vdss
      let branch_tail_vdsat_mv = 1000*tail_vdss
    end
  end
end
let branch_margin_mv = 1000*branch
echo "end branch_load_vsg_mv $&branch_load_vsg_mv" >> $table
echo "end branch_pair_vdsat_mv $&branch_pair_vdsat_mv" >> $table
echo "end branch_tail_vdsat_mv $&branch_tail_vdsat_mv" >> $table
echo "branch_margin_mv = $&branch_margin_mv"
.endc
.end
