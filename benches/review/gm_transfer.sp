CIRF gm_cell large-signal transfer against its small-signal Gm
*==============================================================================
* gm_transfer.sp  Unit-cell compression at 100 and 200 mV, and offset
*==============================================================================
.include ../../netlist/cirf_core.sp

.param vcm_dc = {0.6*vdd}
Vsup vdd 0 {vdd}
Vcm  vcm_s 0 {vcm_dc}
Rcm  vcm_s vcm 1k
Rmid vcm_s mid 1k

*------------------------------------------------------------------------------
* Whole core, used only to find the itune for 1.00 MHz
*------------------------------------------------------------------------------
Itune vdd itune 7.2u
Vfp  fp vcm_s DC 0 AC 0.5
Vfn  fn vcm_s DC 0 AC -0.5
Rfp  fp inp 1k
Rfn  fn inn 1k
Clp  outp 0 0.5p
Cln  outn 0 0.5p
Ven  en 0 0
Ren  en rep_en 1k
Rrap mid ra_p 10k
Rran mid ra_n 10k
Rrbp mid rb_p 10k
Rrbn mid rb_n 10k
Rrpp mid rep_p 10k
Rrpn mid rep_n 10k
Xcore vdd 0 inp inn outp outn vcm mid itune rep_en vdd 0 ra_p ra_n rb_p rb_n
+     rep_p rep_n n1p n1n n2p n2n n1p n1n n2p n2n outp outn rep_p rep_n
+     cirf_core

*------------------------------------------------------------------------------
* Cell under test
*------------------------------------------------------------------------------
Icell vdd vbn 7.2u
XMb1 vbn vbn 0 0 sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u
XMb2 vbn vbn 0 0 sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u

* differential input about vcm through 1 kohm
Vd   vd 0 0
Eip  ip vcm_s vd 0 0.5
Ein  in vcm_s vd 0 -0.5
Rip  ip cinp 1k
Rin  in cinn 1k

* outputs held at vcm; vcmfb set so that no common-mode current flows
Vop  cop vcm_s 0
Von  con vcm_s 0
Bfb  fbx 0 V = 0.45 + 0.4*tanh(2.5e7*(i(Vop) + i(Von)))
Rfb  fbx vcmfb 1Meg
Cfb  vcmfb 0 1

Xdut vdd 0 cinp cinn cop con vbn vcmfb gm_cell

.control
set noaskquit

*------------------------------------------------------------------------------
* itune for a 1.00 MHz filter cutoff
*------------------------------------------------------------------------------
ac dec 40 10k 10meg
let gdb = db(v(outp) - v(outn))
meas ac g10k find gdb at=10k
let thr = g10k - 3
meas ac f3 when gdb=thr fall=1
set ia = 7.2e-6
set fa = "$&f3"
let inext = 7.2e-6 * exp(ln(1e6 / f3) / 0.27)
set ib = "$&inext"
set count = 0
while $count < 6
  alter Itune dc = $ib
  ac dec 40 10k 10meg
  let gdb = db(v(outp) - v(outn))
  meas ac g10k find gdb at=10k
  let thr = g10k - 3
  meas ac f3 when gdb=thr fall=1
  if abs(f3 - 1e6) < 100
    set ia = $ib
    break
  end
  let slope = ln(f3 / $fa) / ln($ib / $ia)
  let inext = $ib * exp(ln(1e6 / f3) / slope)
  set ia = $ib
  set fa = "$&f3"
  set ib = "$&inext"
  let cnt = $count + 1
  set count = "$&cnt"
end
let itune_ua = $ia * 1e6
echo "itune_ua_for_1mhz = $&itune_ua"

*------------------------------------------------------------------------------
* DC transfer at that itune
*------------------------------------------------------------------------------
* The core stays biased through the sweep. With itune at zero its nodes float
* and the sweep loses its operating point at slow.
alter Icell dc = $ia
dc Vd -0.2 0.2 0.002
let idiff = (i(Vop) - i(Von)) / 2
meas dc im2 find idiff at=-0.002
meas dc ip2 find idiff at=0.002
meas dc i0 find idiff at=0
meas dc im100 find idiff at=-0.1
meas dc ip100 find idiff at=0.1
meas dc im200 find idiff at=-0.2
meas dc ip200 find idiff at=0.2
let gm_ss = (ip2 - im2) / 0.004
let gm_us = gm_ss * 1e6
let compression_100mv_pct = 100 * (1 - (ip100 - im100) / (0.2 * gm_ss))
let compression_200mv_pct = 100 * (1 - (ip200 - im200) / (0.4 * gm_ss))
let offset_mv = -1000 * i0 / gm_ss
echo "gm_us = $&gm_us"
echo "compression_100mv_pct = $&compression_100mv_pct"
echo "compression_200mv_pct = $&compression_200mv_pct"
echo "offset_mv = $&offset_mv"
.endc

.end
