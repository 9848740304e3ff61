* ---------------------------------------------------------------------------
* havel_dn_latch.spice  dn channel latch with its detecting nfet
* ---------------------------------------------------------------------------
.subckt havel_dn_latch vdd vss vbp g d q qn1 qn2

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
* nfet in an isolated p-well (deep n-well on vdd) whose body is the CR node d,
* so d carries no junction to the substrate; it conducts when g - d passes vth
* gm/ID table, nfet L 0.15 (tt): 2.75 uA/um at Vgs 0.7 V, so 8 um empties node
* a within the 2 ns spike; the short length keeps its drain capacitance, which
* node a must lose, small for that current
XMD   a    g    d    d    sky130_fd_pr__nfet_01v8  w=8     l=0.15  ad=2.32   as=2.32   pd=16.58  ps=16.58

* The p-well to deep n-well junction is carried by the benches' fixture on
* the labelled d nets. Magic extracts no junction from the drawn well, only
* a linear 1.55 fF from the well to the deep n-well (note "What Magic
* extracts from an isolated p-well").

* ---------------------------------------------------------------------------
* Node a
* ---------------------------------------------------------------------------
* C_a keeps node a on vdd through a fast rise of the supply, so that only the
* detector can set the channel. In the -6 V pulse the detector pulls node a
* towards d while the supply is reversed, and the deficit rides back up with
* vdd and sets the latch.
XCA   a    vdd            sky130_fd_pr__cap_mim_m3_1  w=2  l=2

* Mp1: three 1/2 units of MPB, about 31 nA at tt. Node a carries C_a, C_k
* and about 6.5 fF of wiring (extracted cell), so one unit left a latch time
* of 4.5 to 6 us, past the 3 us that a code bit may last (dn_latch bench)
XMP1  a    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP1B a    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58
XMP1C a    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2     ad=0.29   as=0.29   pd=2.58   ps=2.58

* ---------------------------------------------------------------------------
* Latch
* ---------------------------------------------------------------------------
* Mfb holds node a at vdd while q is low. gm/ID table, pfet L 0.5 (tt):
* 9 uA/um at gm/ID 5, about 4 uA at the 0.42 um minimum, which makes the
* detector's threshold in a long dip close to the one in a 2 ns spike.
XMFB  a    q    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.12   as=0.12   pd=1.42   ps=1.42

* Mp2 against Mn2: Mn2 sinks 2 to 3 uA at Vgs = vdd (2.7 uA at ss_cold, one
* DC run), which Mp2 matches near Vsg 0.7 V (gm/ID table, pfet L 0.15 (tt):
* 4 uA/um at gm/ID 10). The long Mn2 keeps a set channel's current small.
* 0.42/20 um stops ngspice at ss (negative pclm in its model bin).
XMP2  q    a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMN2  q    vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=15    ad=0.12   as=0.12   pd=1.42   ps=1.42

* kick: qb falls as q rises and pulls node a down through C_k, so a channel
* that has tripped stays set for its latch time
XMPI  qb   q    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.24   as=0.24   pd=2.26   ps=2.26
XMNI  qb   q    vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12   as=0.12   pd=1.42   ps=1.42
XCK   a    qb             sky130_fd_pr__cap_mim_m3_1  w=2  l=2

* ---------------------------------------------------------------------------
* Thermometer order
* ---------------------------------------------------------------------------
* copies of Mp2 onto q of each lower level (qn1, qn2), so a set channel holds
* every lower bit high whichever latch is slowest; unused copies go to vdd
XMPN1 qn1  a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMPN2 qn2  a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58

.ends havel_dn_latch
