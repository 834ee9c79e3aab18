CIRF common-mode loop gains of the four CMFB loops, broken at each node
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
* Tuning DAC at its end codes
*------------------------------------------------------------------------------
* The DAC and its bias give the least and the greatest itune that the search
* can try (code 0 and code 63, half off), into a copy of the core's diode.
* Their supply is turned off once both currents are read.
Vsupdac vdd_dac 0 {vdd}
Xbias vdd_dac 0 vbp vcm_bias bias_gen
Vcode code_s 0 0
Rcode code_s code 1k
Rhalf 0 half 1k
Xdac  vdd_dac 0 vbp code code code code code code half itune_dac tune_dac
Vdac  itune_dac dac_diode 0
XMd1  dac_diode dac_diode 0 0 sg13_lv_nmos w=3.6u l=4u as=1.22p ad=1.22p ps=7.88u pd=7.88u
XMd2  dac_diode dac_diode 0 0 sg13_lv_nmos w=3.6u l=4u as=1.22p ad=1.22p ps=7.88u pd=7.88u

*------------------------------------------------------------------------------
* Loop copies
*------------------------------------------------------------------------------
* Each copy holds the cells, capacitors and CMFB of one node as in cirf_core,
* with the inputs that come from other nodes held at vcm. The loop is broken
* in common mode between the node and everything that senses it (the CMFB
* sense and the inputs of a cell fed from its own node). Equal series
* voltages and shunt currents are injected on both sides (Middlebrook), and
* the loop stays closed at DC.
*
* The break is at the node and not at vcmfb. X1c and X3b return common mode
* with positive sign through the output conductance of their tails, and at
* node 3 this return is larger than the conductance of the node. A break at
* vcmfb then leaves an open-loop unstable node inside the loop, and T < 0 at
* DC, where no phase margin can be read.
Iloop vdd vbl 7.2u
XMb1 vbl vbl 0 0 sg13_lv_nmos w=3.6u l=4u as=1.22p ad=1.22p ps=7.88u pd=7.88u
XMb2 vbl vbl 0 0 sg13_lv_nmos w=3.6u l=4u as=1.22p ad=1.22p ps=7.88u pd=7.88u

* node 1, four cells on C1
X1a vdd 0 vcm_s   vcm_s   nodep1 noden1 vbl fb1 gm_cell
X1b vdd 0 vcm_s   vcm_s   nodep1 noden1 vbl fb1 gm_cell
X1c vdd 0 sensep1 sensen1 noden1 nodep1 vbl fb1 gm_cell
X1d vdd 0 vcm_s   vcm_s   noden1 nodep1 vbl fb1 gm_cell
X1m vdd 0 sensep1 sensen1 vcm_s fb1 vbl cmfb_node1
XC1p1 nodep1 0 cap_cmim w=18.2u l=18.2u
XC1p2 nodep1 0 cap_cmim w=18.2u l=18.2u
XC1p3 nodep1 0 cap_cmim w=18.2u l=18.2u
XC1p4 nodep1 0 cap_cmim w=18.2u l=18.2u
XC1p5 nodep1 0 cap_cmim w=18.2u l=18.2u
XC1p6 nodep1 0 cap_cmim w=18.2u l=18.2u
XC1p7 nodep1 0 cap_cmim w=18.2u l=18.2u
XC1n1 noden1 0 cap_cmim w=18.2u l=18.2u
XC1n2 noden1 0 cap_cmim w=18.2u l=18.2u
XC1n3 noden1 0 cap_cmim w=18.2u l=18.2u
XC1n4 noden1 0 cap_cmim w=18.2u l=18.2u
XC1n5 noden1 0 cap_cmim w=18.2u l=18.2u
XC1n6 noden1 0 cap_cmim w=18.2u l=18.2u
XC1n7 noden1 0 cap_cmim w=18.2u l=18.2u
Vzp1 sensep1 nodep1 DC 0 AC 0
Vzn1 sensen1 noden1 DC 0 AC 0
Izp1 0 sensep1 DC 0 AC 0
Izn1 0 sensen1 DC 0 AC 0
Xw1p nodep1 0 cparasitic c=25f
Xw1n noden1 0 cparasitic c=25f
Xw1f fb1    0 cparasitic c=20f

* node 2, two cells on C2
X2a vdd 0 vcm_s   vcm_s   nodep2 noden2 vbl fb2 gm_cell
X2b vdd 0 vcm_s   vcm_s   noden2 nodep2 vbl fb2 gm_cell
X2m vdd 0 sensep2 sensen2 vcm_s fb2 vbl cmfb_node2
XC2p01 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p02 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p03 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p04 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p05 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p06 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p07 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p08 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p09 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p10 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p11 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p12 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p13 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p14 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2p15 nodep2 0 cap_cmim w=18.2u l=18.2u
XC2n01 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n02 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n03 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n04 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n05 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n06 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n07 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n08 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n09 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n10 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n11 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n12 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n13 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n14 noden2 0 cap_cmim w=18.2u l=18.2u
XC2n15 noden2 0 cap_cmim w=18.2u l=18.2u
Vzp2 sensep2 nodep2 DC 0 AC 0
Vzn2 sensen2 noden2 DC 0 AC 0
Izp2 0 sensep2 DC 0 AC 0
Izn2 0 sensen2 DC 0 AC 0
Xw2p nodep2 0 cparasitic c=20f
Xw2n noden2 0 cparasitic c=20f
Xw2f fb2    0 cparasitic c=10f

* node 3, two cells on C3 and the 0.5 pF output load
X3a vdd 0 vcm_s   vcm_s   nodep3 noden3 vbl fb3 gm_cell
X3b vdd 0 sensep3 sensen3 noden3 nodep3 vbl fb3 gm_cell
X3m vdd 0 sensep3 sensen3 vcm_s fb3 vbl cmfb_node3
C3lp nodep3 0 0.5p
C3ln noden3 0 0.5p
XC3p1 nodep3 0 cap_cmim w=18.2u l=18.2u
XC3p2 nodep3 0 cap_cmim w=18.2u l=18.2u
XC3p3 nodep3 0 cap_cmim w=18.2u l=18.2u
XC3p4 nodep3 0 cap_cmim w=18.2u l=18.2u
XC3p5 nodep3 0 cap_cmim w=18.2u l=18.2u
XC3p6 nodep3 0 cap_cmim w=18.2u l=18.2u
XC3n1 noden3 0 cap_cmim w=18.2u l=18.2u
XC3n2 noden3 0 cap_cmim w=18.2u l=18.2u
XC3n3 noden3 0 cap_cmim w=18.2u l=18.2u
XC3n4 noden3 0 cap_cmim w=18.2u l=18.2u
XC3n5 noden3 0 cap_cmim w=18.2u l=18.2u
XC3n6 noden3 0 cap_cmim w=18.2u l=18.2u
Vzp3 sensep3 nodep3 DC 0 AC 0
Vzn3 sensen3 noden3 DC 0 AC 0
Izp3 0 sensep3 DC 0 AC 0
Izn3 0 sensen3 DC 0 AC 0
Xw3p nodep3 0 cparasitic c=20f
Xw3n noden3 0 cparasitic c=20f
Xw3f fb3    0 cparasitic c=10f

* replica, two cells on Crep with inputs at mid and the comparator load
X4a vdd 0 vcm_s   vcm_s   nodep4 noden4 vbl fb4 gm_cell
X4b vdd 0 vcm_s   vcm_s   nodep4 noden4 vbl fb4 gm_cell
X4m vdd 0 sensep4 sensen4 vcm_s fb4 vbl cmfb_replica
C4lp nodep4 0 15f
C4ln noden4 0 15f
XC4p1 nodep4 0 cap_cmim w=18.2u l=18.2u
XC4p2 nodep4 0 cap_cmim w=18.2u l=18.2u
XC4p3 nodep4 0 cap_cmim w=18.2u l=18.2u
XC4p4 nodep4 0 cap_cmim w=18.2u l=18.2u
XC4p5 nodep4 0 cap_cmim w=18.2u l=18.2u
XC4p6 nodep4 0 cap_cmim w=18.2u l=18.2u
XC4p7 nodep4 0 cap_cmim w=18.2u l=18.2u
XC4p8 nodep4 0 cap_cmim w=18.2u l=18.2u
XC4n1 noden4 0 cap_cmim w=18.2u l=18.2u
XC4n2 noden4 0 cap_cmim w=18.2u l=18.2u
XC4n3 noden4 0 cap_cmim w=18.2u l=18.2u
XC4n4 noden4 0 cap_cmim w=18.2u l=18.2u
XC4n5 noden4 0 cap_cmim w=18.2u l=18.2u
XC4n6 noden4 0 cap_cmim w=18.2u l=18.2u
XC4n7 noden4 0 cap_cmim w=18.2u l=18.2u
XC4n8 noden4 0 cap_cmim w=18.2u l=18.2u
Vzp4 sensep4 nodep4 DC 0 AC 0
Vzn4 sensen4 noden4 DC 0 AC 0
Izp4 0 sensep4 DC 0 AC 0
Izn4 0 sensen4 DC 0 AC 0
Xw4p nodep4 0 cparasitic c=15f
Xw4n noden4 0 cparasitic c=15f
Xw4f fb4    0 cparasitic c=10f

.nodeset v(nodep1)={vcm_dc} v(noden1)={vcm_dc} v(nodep2)={vcm_dc} v(noden2)={vcm_dc}
.nodeset v(nodep3)={vcm_dc} v(noden3)={vcm_dc} v(nodep4)={vcm_dc} v(noden4)={vcm_dc}

.control
set noaskquit

*------------------------------------------------------------------------------
* DAC end currents
*------------------------------------------------------------------------------
op
let ilow = i(Vdac)
let ilow_ua = ilow * 1e6
echo "itune_low_ua = $&ilow_ua"
set ilow = "$&ilow"
let vhigh = v(vdd)
alter Vcode dc = vhigh
op
let ihigh = i(Vdac)
let ihigh_ua = ihigh * 1e6
echo "itune_high_ua = $&ihigh_ua"
set ihigh = "$&ihigh"
alter Vcode dc = 0
alter Vsupdac dc = 0

* A bias that failed to start leaves the end-code loops out, so that their
* records are missing and the margin measurement fails.
set loops = ( 1 2 3 4 5 6 )
if $ilow < 1e-6
  echo "error: the tuning DAC gives $ilow A at code 0"
  set loops = ( 1 2 3 4 )
end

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
* Loop gains
*------------------------------------------------------------------------------
* Tv = -v(node)/v(sense), Ti = i(node side)/i(sense side),
* T = (Tv*Ti - 1)/(Tv + Ti + 2), written out for the margin measurement.
* The replica loop is taken again at the two DAC end currents.
alter Vip ac = 0
alter Vin ac = 0
set loopname = ( node1 node2 node3 replica replica_low replica_high )
set loopnode = ( 1 2 3 4 4 4 )
set loopbias = ( $ia $ia $ia $ia $ilow $ihigh )
foreach n $loops
  set k = $loopnode[$n]
  set name = $loopname[$n]
  alter Iloop dc = $loopbias[$n]

  alter Vzp$k ac = 1
  alter Vzn$k ac = 1
  ac dec 40 1k 1g
  let tv = -(v(nodep$k) + v(noden$k)) / (v(sensep$k) + v(sensen$k))
  set vplot = $curplot
  alter Vzp$k ac = 0
  alter Vzn$k ac = 0

  alter Izp$k ac = 1
  alter Izn$k ac = 1
  ac dec 40 1k 1g
  let inode = i(Vzp$k) + i(Vzn$k)
  let ti = inode / (2 - inode)
  let tvv = {$vplot}.tv
  let tl = (tvv * ti - 1) / (tvv + ti + 2)
  alter Izp$k ac = 0
  alter Izn$k ac = 0

  let tdb = db(tl)
  let dcdb = tdb[0]
  wrdata cmloop_{$name}.txt tl
  echo "dc_gain_{$name}_db = $&dcdb"
end
.endc

.end
