CIRF common-mode loop gains, each loop broken at its sense port on the core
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
* Core, filter input and replica at rest
*------------------------------------------------------------------------------
Itune vdd itune 7.2u
Vip  ip vcm_s DC 0 AC 0.5
Vin  in vcm_s DC 0 AC -0.5
Rip  ip inp 1k
Rin  in inn 1k
Clp  outp 0 0.5p
Cln  outn 0 0.5p

* replica enabled, inputs at mid through the input switches' resistance, and
* the comparator's input load
Ven  en 0 {vdd}
Ren  en rep_en 1k
Rrap mid ra_p 10k
Rran mid ra_n 10k
Rrbp mid rb_p 10k
Rrbn mid rb_n 10k
Crpp rep_p 0 15f
Crpn rep_n 0 15f

Xcore vdd 0 inp inn outp outn vcm mid itune rep_en vdd 0 ra_p ra_n rb_p rb_n
+     rep_p rep_n n1p n1n n2p n2n s1p s1n s2p s2n s3p s3n srp srn cirf_core

*------------------------------------------------------------------------------
* Loop breaks
*------------------------------------------------------------------------------
* Each loop closes through its sense ports, which the core brings out. A
* series voltage and a shunt current are injected in common mode between the
* node and its sense port (Middlebrook), and the loop stays closed at DC. The
* other loops stay closed meanwhile, as in the circuit.
Vz1p s1p n1p DC 0 AC 0
Vz1n s1n n1n DC 0 AC 0
Iz1p 0 s1p DC 0 AC 0
Iz1n 0 s1n DC 0 AC 0
Vz2p s2p n2p DC 0 AC 0
Vz2n s2n n2n DC 0 AC 0
Iz2p 0 s2p DC 0 AC 0
Iz2n 0 s2n DC 0 AC 0
Vz3p s3p outp DC 0 AC 0
Vz3n s3n outn DC 0 AC 0
Iz3p 0 s3p DC 0 AC 0
Iz3n 0 s3n DC 0 AC 0
Vz4p srp rep_p DC 0 AC 0
Vz4n srn rep_n DC 0 AC 0
Iz4p 0 srp DC 0 AC 0
Iz4n 0 srn DC 0 AC 0

*------------------------------------------------------------------------------
* Tuning DAC at its end codes
*------------------------------------------------------------------------------
* The DAC and its bias give the least and the greatest itune that the search
* can try (code 0 and code 63, half off), into a diode of the core's tail
* size. Their supply is turned off once both currents are read.
Vsupdac vdd_dac 0 {vdd}
Xbias vdd_dac 0 vbp vcm_bias bias_gen
Vcode code_s 0 0
Rcode code_s code 1k
Rhalf 0 half 1k
Xdac  vdd_dac 0 vbp code code code code code code half itune_dac tune_dac
Vdac  itune_dac dac_diode 0
XMd1  dac_diode dac_diode 0 0 sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u
XMd2  dac_diode dac_diode 0 0 sg13_lv_nmos w=3.84u l=4u as=1.31p ad=1.31p ps=8.36u pd=8.36u

* KLU runs the extracted core several times faster than the default solver.
.options klu keepopinfo

.control
set noaskquit

* Every operating point is a transient from rest with the supplies on, the
* same start at every corner and loop. Newton from node sets reached the
* code-0 replica loop in its collapsed state or not at all, depending on the
* solver's path, and .ic cannot hold a node behind the MIM's series
* resistance. From rest the replica's slow path needs about 30 us at code 0
* and slow, so that loop is given 60 us.
optran 0 0 0 20n 10u 0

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
set nodep = ( n1p n2p outp rep_p rep_p rep_p )
set noden = ( n1n n2n outn rep_n rep_n rep_n )
set sensep = ( s1p s2p s3p srp srp srp )
set sensen = ( s1n s2n s3n srn srn srn )
set loopref = ( vcm vcm vcm mid mid mid )
set loopwait = ( 1e-5 1e-5 1e-5 3e-5 6e-5 3e-5 )
foreach n $loops
  set k = $loopnode[$n]
  set name = $loopname[$n]
  set np = $nodep[$n]
  set nn = $noden[$n]
  set sp = $sensep[$n]
  set sn = $sensen[$n]
  alter Itune dc = $loopbias[$n]

  optran 0 0 0 20n $loopwait[$n] 0
  alter Vz{$k}p ac = 1
  alter Vz{$k}n ac = 1
  ac dec 40 1k 1g
  let tv = -(v($np) + v($nn)) / (v($sp) + v($sn))
  set vplot = $curplot
  alter Vz{$k}p ac = 0
  alter Vz{$k}n ac = 0

  * A loop whose node rests more than 80 mV from its reference has collapsed,
  * and its record is left out so that the margin measurement fails. The
  * operating point is the one that the .ac kept.
  setplot previous
  set ref = $loopref[$n]
  let cm_mv = 1000 * ((v($np) + v($nn)) / 2 - v($ref))
  echo "cm_error_{$name}_mv = $&cm_mv"
  set cm = "$&cm_mv"
  setplot $vplot
  if abs($cm) > 80
    echo "error: the $name loop rests $cm mV from its reference"
    continue
  end

  alter Iz{$k}p ac = 1
  alter Iz{$k}n ac = 1
  ac dec 40 1k 1g
  let inode = i(Vz{$k}p) + i(Vz{$k}n)
  let ti = inode / (2 - inode)
  let tvv = {$vplot}.tv
  let tl = (tvv * ti - 1) / (tvv + ti + 2)
  alter Iz{$k}p ac = 0
  alter Iz{$k}n ac = 0

  let tdb = db(tl)
  let dcdb = tdb[0]
  wrdata cmloop_{$name}.txt tl
  echo "dc_gain_{$name}_db = $&dcdb"
end
.endc

.end
