* ---------------------------------------------------------------------------
* havel_up_channel.spice  Overshoot level detector and its latch
* ---------------------------------------------------------------------------
.subckt havel_up_channel vdd vss vbp sg u q

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
* The detector sinks the contest current of R_fb (7 to 10 uA over the
* corners) at 3.4 to 4.8 uA/um, near the table's gm/ID 15 point of L 0.15
* (5.5 uA/um at tt), where the gate needs little more for a 2 ns spike than
* for the EFT shape. At rest its gate sits on vref and it draws 0.65 nA.
XMD    s    u    vss  vss  sky130_fd_pr__nfet_01v8  w=2     l=0.18  ad=0.58  as=0.58  pd=4.58  ps=4.58

* cascode gated by sg: open while the supply is not good. Its 8 uA at
* gm/ID about 12 (table L 0.15: 21 uA/um at 10) keeps s near sg - 0.65 V,
* so the detector stays saturated down to the 1.62 V supply and its drain
* does not load u with node a's swing.
XMC    a    sg   s    vss  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---------------------------------------------------------------------------
* Node a
* ---------------------------------------------------------------------------
* contest: R_fb (46 kohm) pulls node a up through the switch. The trip needs
* a drop near Mp2's vth (table vth_sat L 0.5: 0.79 V ff_hot, 0.97 V
* ss_cold), which moves with R_fb's sheet over the corners, so the contest
* current holds within about 20 %.
* The switch is L 0.5 for its off leakage (table ioff_ch 4.6 fA/um at
* ff_hot, against 29 nA/um at L 0.15), which would otherwise cut the latch
* time; its small gate keeps x fast.
XMSW   f    x    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.12  as=0.12  pd=1.42  ps=1.42
* poly over an n-well on vdd, so that its capacitance rides on vdd
XRFB   f    a    vdd       sky130_fd_pr__res_high_po  w=0.35  l=48

* timing: two 1/2 units of MPB in series, 6.2 nA at tt (4.3 to 8.6 nA),
* charge node a's own capacitance for a latch time of 1.0 to 1.9 us
XMP1A  m    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1     l=2     ad=0.29  as=0.29  pd=2.58  ps=2.58
XMP1B  a    vbp  m    vdd  sky130_fd_pr__pfet_01v8  w=1     l=2     ad=0.29  as=0.29  pd=2.58  ps=2.58

* Node a has no timing capacitor. Its capacitance is mostly Mp2's and Mp3's
* gates and R_fb's poly, so 93 % of it returns to vdd (fast vdd step, tt) and
* node a rides the supply through a collapse. A capacitor from node a to vss
* sets the channel after the -6 V pulse.

* ---------------------------------------------------------------------------
* Regeneration
* ---------------------------------------------------------------------------
* Mp2 against 1.9 uA (3.8 uA/um, between the table's gm/ID 10 and 5 points
* of L 0.5, 2.0 and 9.0 uA/um) trips about 0.1 V past its vth; x then turns
* the switch off and node a falls to vss.
XMP2   x    a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.5   l=0.5   ad=0.15  as=0.15  pd=1.58  ps=1.58
* 1.9 uA at tt (1.3 to 2.4 uA) from the two long devices. The short cascode
* keeps their gate capacitance, which would tie x to vdd, off x.
XMN2C  x    vdd  n1   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMN2A  n1   vdd  n2   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=15    ad=0.12  as=0.12  pd=1.42  ps=1.42
XMN2B  n2   vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=15    ad=0.12  as=0.12  pd=1.42  ps=1.42

* ---------------------------------------------------------------------------
* Output
* ---------------------------------------------------------------------------
* q is referred to vss for the buffer: Mp3 against 3.6 uA (2.5 to 4.6 uA)
* rises only once node a is well down, and 40 fF filters the short dips of
* node a in an event just under the threshold (q below 0.55 V in every
* search run that did not set).
XMP3   q    a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.12  as=0.12  pd=1.42  ps=1.42
XMN3C  q    vdd  n3   vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.12  as=0.12  pd=1.42  ps=1.42
XMN3   n3   vdd  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=15    ad=0.12  as=0.12  pd=1.42  ps=1.42
XCQ    q    vss       sky130_fd_pr__cap_mim_m3_1  w=4.5  l=4.5

.ends havel_up_channel
