CIRF gm_cell headroom at the replica's full swing
*==============================================================================
* cell_swing.sp  Cell saturation margins at mid +-200 mV
*==============================================================================
.include ../../netlist/cirf_core.sp

.param vcm_dc = {0.6*vdd}
.param code   = 59
Vsup vdd 0 {vdd}
Vmid mid 0 {vcm_dc}

*------------------------------------------------------------------------------
* Tuning current at the highest code used
*------------------------------------------------------------------------------
Xbias vdd 0 vbp vcm_bias bias_gen
Vc0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vc1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vc2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vc3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vc4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vc5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vhalf half 0 {vdd}
Xdac vdd 0 vbp code0 code1 code2 code3 code4 code5 half itune tune_dac

* copy of the core's tail diode
Vit itune vbn 0
XMbn1 vbn vbn 0 0 sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u
XMbn2 vbn vbn 0 0 sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u

*------------------------------------------------------------------------------
* Two replica cells at the end of the window
*------------------------------------------------------------------------------
* Cell A takes the upper half of the step and cell B the lower half, so B's
* tail sees the lowest input common mode. Each output is held at mid +-200 mV
* and vcmfb is set so that no common-mode current flows.
Vap ap mid  0.1
Van an mid  0
Vbp bp mid  0
Vbn bn mid -0.1
Vaop aop mid  0.2
Vaon aon mid -0.2
Vbop bop mid  0.2
Vbon bon mid -0.2
Bfa  fax 0 V = 0.45 + 0.4*tanh(2.5e7*(i(Vaop) + i(Vaon)))
Rfa  fax fba 1Meg
Cfa  fba 0 1
Bfb  fbx 0 V = 0.45 + 0.4*tanh(2.5e7*(i(Vbop) + i(Vbon)))
Rfb  fbx fbb 1Meg
Cfb  fbb 0 1

XA vdd 0 ap an aop aon vbn fba gm_cell
XB vdd 0 bp bn bop bon vbn fbb gm_cell

.control
set num_threads=1
op
let itune_ua = i(Vit)*1e6
echo "itune_ua = $&itune_ua"

* high side: the PMOS mirror output on outp
let a_high = @n.xa.xmo1.nsg13_lv_pmos[vds] - @n.xa.xmo1.nsg13_lv_pmos[vdss]
let b_high = @n.xb.xmo1.nsg13_lv_pmos[vds] - @n.xb.xmo1.nsg13_lv_pmos[vdss]

* low side: the sink cascode on outn, and the sinks below it
let a_low  = @n.xa.xmc2.nsg13_lv_nmos[vds] - @n.xa.xmc2.nsg13_lv_nmos[vdss]
let b_low  = @n.xb.xmc2.nsg13_lv_nmos[vds] - @n.xb.xmc2.nsg13_lv_nmos[vdss]
let a_sink = @n.xa.xms2.nsg13_lv_nmos[vds] - @n.xa.xms2.nsg13_lv_nmos[vdss]
let b_sink = @n.xb.xms2.nsg13_lv_nmos[vds] - @n.xb.xms2.nsg13_lv_nmos[vdss]
let a_cmfb = @n.xa.xmf2.nsg13_lv_nmos[vds] - @n.xa.xmf2.nsg13_lv_nmos[vdss]
let b_cmfb = @n.xb.xmf2.nsg13_lv_nmos[vds] - @n.xb.xmf2.nsg13_lv_nmos[vdss]

* tails and pair, cell B at the lower common mode
let b_tail = @n.xb.xmt2.nsg13_lv_nmos[vds] - @n.xb.xmt2.nsg13_lv_nmos[vdss]
let b_pair = @n.xb.xmp2.nsg13_lv_nmos[vds] - @n.xb.xmp2.nsg13_lv_nmos[vdss]

let high_margin_mv = 1000*min(a_high, b_high)
let low_margin_mv  = 1000*min(a_low, b_low)
let sink_margin_mv = 1000*min(min(a_sink, b_sink), min(a_cmfb, b_cmfb))
let tail_margin_mv = 1000*b_tail
let pair_margin_mv = 1000*b_pair
let cp_v = v(xb.cn)
echo "high_margin_mv = $&high_margin_mv"
echo "low_margin_mv = $&low_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
echo "tail_margin_mv = $&tail_margin_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "cascode_source_v = $&cp_v"
.endc

.end
