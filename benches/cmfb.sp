CIRF common-mode loop gains of the four CMFB loops, broken at vcmfb
*==============================================================================
* cmfb.sp  Common-mode loop gain and phase margin of each node
*==============================================================================
.include ../netlist/cirf_core.sp

.param vcm_dc = {0.6*vdd}
Vsup vdd 0 {vdd}
Vcm  vcm_s 0 {vcm_dc}
Rcm  vcm_s vcm 1k
Rmid vcm_s mid 1k

*------------------------------------------------------------------------------
* Whole core, used only to find the itune for 1.00 MHz
*------------------------------------------------------------------------------
Itune vdd itune 7.2u
Vip  ip vcm_s DC 0 AC 0.5
Vin  in vcm_s DC 0 AC -0.5
Rip  ip inp 1k
Rin  in inn 1k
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
Xcore vdd 0 inp inn outp outn vcm mid itune rep_en ra_p ra_n rb_p rb_n
+     rep_p rep_n cirf_core

*------------------------------------------------------------------------------
* Loop copies: the cells, capacitors and CMFB of each node as in cirf_core.
* Nodes that feed a node from outside its loop are held at vcm. Each loop
* stays closed at DC and is probed at vcmfb between the CMFB diode (a) and the
* cell gates (fb) by a series voltage and a shunt current injection, which
* together give the loop gain with both sides' loading (Middlebrook).
*------------------------------------------------------------------------------
Iloop vdd vbl 7.2u
XMb1 vbl vbl 0 0 sg13_lv_nmos w=3.6u l=4u as=1.22p ad=1.22p ps=7.88u pd=7.88u
XMb2 vbl vbl 0 0 sg13_lv_nmos w=3.6u l=4u as=1.22p ad=1.22p ps=7.88u pd=7.88u

* node 1: four cells on C1
X1a vdd 0 vcm_s vcm_s n1p n1n vbl fb1 gm_cell
X1b vdd 0 vcm_s vcm_s n1p n1n vbl fb1 gm_cell
X1c vdd 0 n1p n1n n1n n1p vbl fb1 gm_cell
X1d vdd 0 vcm_s vcm_s n1n n1p vbl fb1 gm_cell
X1m vdd 0 n1p n1n vcm_s a1 vbl cmfb_node1
XC1p01 n1p 0 cap_cmim w=18.2u l=18.2u
XC1p02 n1p 0 cap_cmim w=18.2u l=18.2u
XC1p03 n1p 0 cap_cmim w=18.2u l=18.2u
XC1p04 n1p 0 cap_cmim w=18.2u l=18.2u
XC1p05 n1p 0 cap_cmim w=18.2u l=18.2u
XC1p06 n1p 0 cap_cmim w=18.2u l=18.2u
XC1p07 n1p 0 cap_cmim w=18.2u l=18.2u
XC1n01 n1n 0 cap_cmim w=18.2u l=18.2u
XC1n02 n1n 0 cap_cmim w=18.2u l=18.2u
XC1n03 n1n 0 cap_cmim w=18.2u l=18.2u
XC1n04 n1n 0 cap_cmim w=18.2u l=18.2u
XC1n05 n1n 0 cap_cmim w=18.2u l=18.2u
XC1n06 n1n 0 cap_cmim w=18.2u l=18.2u
XC1n07 n1n 0 cap_cmim w=18.2u l=18.2u
Vz1  fb1 a1 DC 0 AC 0
Iz1  0 fb1 DC 0 AC 0
Xw1p n1p 0 cparasitic c=25f
Xw1n n1n 0 cparasitic c=25f
Xw1f a1  0 cparasitic c=20f

* node 2: two cells on C2
X2a vdd 0 vcm_s vcm_s n2p n2n vbl fb2 gm_cell
X2b vdd 0 vcm_s vcm_s n2n n2p vbl fb2 gm_cell
X2m vdd 0 n2p n2n vcm_s a2 vbl cmfb_node2
XC2p01 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p02 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p03 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p04 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p05 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p06 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p07 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p08 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p09 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p10 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p11 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p12 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p13 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p14 n2p 0 cap_cmim w=18.2u l=18.2u
XC2p15 n2p 0 cap_cmim w=18.2u l=18.2u
XC2n01 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n02 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n03 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n04 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n05 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n06 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n07 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n08 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n09 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n10 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n11 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n12 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n13 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n14 n2n 0 cap_cmim w=18.2u l=18.2u
XC2n15 n2n 0 cap_cmim w=18.2u l=18.2u
Vz2  fb2 a2 DC 0 AC 0
Iz2  0 fb2 DC 0 AC 0
Xw2p n2p 0 cparasitic c=20f
Xw2n n2n 0 cparasitic c=20f
Xw2f a2  0 cparasitic c=10f

* node 3: two cells on C3 and the 0.5 pF output load
X3a vdd 0 vcm_s vcm_s n3p n3n vbl fb3 gm_cell
X3b vdd 0 n3p n3n n3n n3p vbl fb3 gm_cell
X3m vdd 0 n3p n3n vcm_s a3 vbl cmfb_node3
C3lp n3p 0 0.5p
C3ln n3n 0 0.5p
XC3p01 n3p 0 cap_cmim w=18.2u l=18.2u
XC3p02 n3p 0 cap_cmim w=18.2u l=18.2u
XC3p03 n3p 0 cap_cmim w=18.2u l=18.2u
XC3p04 n3p 0 cap_cmim w=18.2u l=18.2u
XC3p05 n3p 0 cap_cmim w=18.2u l=18.2u
XC3p06 n3p 0 cap_cmim w=18.2u l=18.2u
XC3n01 n3n 0 cap_cmim w=18.2u l=18.2u
XC3n02 n3n 0 cap_cmim w=18.2u l=18.2u
XC3n03 n3n 0 cap_cmim w=18.2u l=18.2u
XC3n04 n3n 0 cap_cmim w=18.2u l=18.2u
XC3n05 n3n 0 cap_cmim w=18.2u l=18.2u
XC3n06 n3n 0 cap_cmim w=18.2u l=18.2u
Vz3  fb3 a3 DC 0 AC 0
Iz3  0 fb3 DC 0 AC 0
Xw3p n3p 0 cparasitic c=20f
Xw3n n3n 0 cparasitic c=20f
Xw3f a3  0 cparasitic c=10f

* replica: two cells on Crep, inputs at mid, comparator load
X4a vdd 0 vcm_s vcm_s n4p n4n vbl fb4 gm_cell
X4b vdd 0 vcm_s vcm_s n4p n4n vbl fb4 gm_cell
X4m vdd 0 n4p n4n vcm_s a4 vbl cmfb_replica
C4lp n4p 0 15f
C4ln n4n 0 15f
XC4p01 n4p 0 cap_cmim w=18.2u l=18.2u
XC4p02 n4p 0 cap_cmim w=18.2u l=18.2u
XC4p03 n4p 0 cap_cmim w=18.2u l=18.2u
XC4p04 n4p 0 cap_cmim w=18.2u l=18.2u
XC4p05 n4p 0 cap_cmim w=18.2u l=18.2u
XC4p06 n4p 0 cap_cmim w=18.2u l=18.2u
XC4p07 n4p 0 cap_cmim w=18.2u l=18.2u
XC4p08 n4p 0 cap_cmim w=18.2u l=18.2u
XC4n01 n4n 0 cap_cmim w=18.2u l=18.2u
XC4n02 n4n 0 cap_cmim w=18.2u l=18.2u
XC4n03 n4n 0 cap_cmim w=18.2u l=18.2u
XC4n04 n4n 0 cap_cmim w=18.2u l=18.2u
XC4n05 n4n 0 cap_cmim w=18.2u l=18.2u
XC4n06 n4n 0 cap_cmim w=18.2u l=18.2u
XC4n07 n4n 0 cap_cmim w=18.2u l=18.2u
XC4n08 n4n 0 cap_cmim w=18.2u l=18.2u
Vz4  fb4 a4 DC 0 AC 0
Iz4  0 fb4 DC 0 AC 0
Xw4p n4p 0 cparasitic c=15f
Xw4n n4n 0 cparasitic c=15f
Xw4f a4  0 cparasitic c=10f

.nodeset v(n1p)={vcm_dc} v(n1n)={vcm_dc} v(n2p)={vcm_dc} v(n2n)={vcm_dc}
.nodeset v(n3p)={vcm_dc} v(n3n)={vcm_dc} v(n4p)={vcm_dc} v(n4n)={vcm_dc}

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
* Loop gains: Tv = -v(a)/v(fb), Ti = i(a side)/i(fb side),
* T = (Tv*Ti - 1)/(Tv + Ti + 2), written out for the margin measurement
*------------------------------------------------------------------------------
alter Vip ac = 0
alter Vin ac = 0
alter Iloop dc = $ia
set loopname = ( node1 node2 node3 replica )
foreach k 1 2 3 4
  alter Vz$k ac = 1
  ac dec 40 1k 1g
  let tv = -v(a$k) / v(fb$k)
  set vplot = $curplot
  alter Vz$k ac = 0
  alter Iz$k ac = 1
  ac dec 40 1k 1g
  let ia_side = i(Vz$k)
  let ti = ia_side / (1 - ia_side)
  let tvv = {$vplot}.tv
  let tl = (tvv * ti - 1) / (tvv + ti + 2)
  alter Iz$k ac = 0
  let tdb = db(tl)
  let dcdb = tdb[0]
  set name = $loopname[$k]
  wrdata cmloop_{$name}.txt tl
  echo "dc_gain_{$name}_db = $&dcdb"
end
.endc

.end
