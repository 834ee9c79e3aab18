*==============================================================================
* cmfb.sp  Continuous-time common-mode feedback with rppd sense
*==============================================================================

* da and db, the pair's load nodes, are ports for the replica's slow path.
.subckt cmfb vdd vss outp outn vref vcmfb vbn da db kpc=2 wnd=2u

*------------------------------------------------------------------------------
* Resistive sense
*------------------------------------------------------------------------------
* four 0.5 Mohm segments a side, 2 Mohm in total
Xrp1 outp rp1  vss rppd w=0.5u l=985u b=0
Xrp2 rp1  rp2  vss rppd w=0.5u l=985u b=0
Xrp3 rp2  rp3  vss rppd w=0.5u l=985u b=0
Xrp4 rp3  cm   vss rppd w=0.5u l=985u b=0
Xrn1 outn rn1  vss rppd w=0.5u l=985u b=0
Xrn2 rn1  rn2  vss rppd w=0.5u l=985u b=0
Xrn3 rn2  rn3  vss rppd w=0.5u l=985u b=0
Xrn4 rn3  cm   vss rppd w=0.5u l=985u b=0

* shunts keep the sense flat above the distributed RC corner of the resistors
Xcp  outp cm  cap_cmim w=12.85u l=12.85u
Xcn  outn cm  cap_cmim w=12.85u l=12.85u

*------------------------------------------------------------------------------
* Error amplifier
*------------------------------------------------------------------------------
* W*L = 16 um^2 a side for 1.4 mV of pair offset
XMa da   cm    st   vss  sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb db   vref  st   vss  sg13_lv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* half a tail unit, about 2.5 uA at typical that follow itune
XMt st   vbn   vss  vss  sg13_lv_nmos w=2.4u l=4u as=0.82p ad=0.82p ps=5.48u pd=5.48u

* PMOS loads
XMla da   da    vdd  vdd  sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlb db   db    vdd  vdd  sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* kpc sets the diode current and so the pole at vcmfb
XMlc vcmfb da   vdd  vdd  sg13_lv_pmos w={2u*kpc} l=2u as={0.68p*kpc} ad={0.68p*kpc}
+    ps={4.68u*kpc} pd={4.68u*kpc}

*------------------------------------------------------------------------------
* Output diode
*------------------------------------------------------------------------------
* wnd is set so that the pair is balanced when the CMFB shares carry what
* the mirrors leave over, because the amplifier gain to vcmfb is near 1
XMnd vcmfb vcmfb vss vss  sg13_lv_nmos w={wnd} l=4u as={wnd*0.34e-6} ad={wnd*0.34e-6}
+    ps={2*wnd+0.68u} pd={2*wnd+0.68u}

.ends cmfb

*------------------------------------------------------------------------------
* Node variants
*------------------------------------------------------------------------------
* The three loops see unlike loads, so each node sets its own diode current
* (kpc) and diode width (wnd). Every variant gives at least 60 degrees.

* node 1: eight CMFB shares on 6 pF, so a stiffer diode moves its pole up
.subckt cmfb_node1 vdd vss outp outn vref vcmfb vbn
Xcm vdd vss outp outn vref vcmfb vbn da db cmfb kpc=4 wnd=3.72u
.ends cmfb_node1

* node 2: four shares on 12 pF
.subckt cmfb_node2 vdd vss outp outn vref vcmfb vbn
Xcm vdd vss outp outn vref vcmfb vbn da db cmfb kpc=2 wnd=2.04u
.ends cmfb_node2

* node 3: four shares on 6 pF with the output load
.subckt cmfb_node3 vdd vss outp outn vref vcmfb vbn
Xcm vdd vss outp outn vref vcmfb vbn da db cmfb kpc=2 wnd=2.04u
.ends cmfb_node3
