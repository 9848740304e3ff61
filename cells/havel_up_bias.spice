* ---------------------------------------------------------------------------
* havel_up_bias.spice  Rest level and supply-good node, up channels
* ---------------------------------------------------------------------------
.subckt havel_up_bias vdd vss vbp vref sg

* ---------------------------------------------------------------------------
* Rest level of the up nodes
* ---------------------------------------------------------------------------
* vref is the gate level of a wide detector replica in deep weak inversion,
* and each up node rests on it through its own R. The detector's threshold
* then sits a fixed gap above vref that no longer carries the nfet's vth:
* 0.42 to 0.44 V of gap over the corners, against 0.67 to 0.80 V of trip
* level taken from vss (channel bench, slow ramp of u, 2026-12-24).

* replica current: four 1/2 units of MPB in series, 3.5 nA at tt
* (2.4 to 4.7 nA over the corners), a third of the up block's static budget
XMR1   m1    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1   l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58
XMR2   m2    vbp   m1   vdd  sky130_fd_pr__pfet_01v8  w=1   l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58
XMR3   m3    vbp   m2   vdd  sky130_fd_pr__pfet_01v8  w=1   l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58
XMR4   feed  vbp   m3   vdd  sky130_fd_pr__pfet_01v8  w=1   l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58

* feed blocking diode
* The feed reaches vref through a diode-connected nfet. When the -6 V pulse
* reverses the supply, the feed's drain junction to its n-well on vdd pulls
* feed down and the diode turns off, so vref keeps its charge and returns
* with the up nodes (note "Up bias nodes after a supply reversal").
* w 1 l 0.5: 3.5 nA/um is deep weak inversion (table L 0.5 at tt, 1.8 nA/um
* at gm/ID 25), so feed sits only 0.41 to 0.54 V above vref.
XMBLK  feed  feed  vref  vss  sky130_fd_pr__nfet_01v8  w=1   l=0.5   ad=0.29  as=0.29  pd=2.58   ps=2.58

* replica: 0.22 nA/um, far below the gm/ID table's 25 1/V point (1.8 nA/um
* at L 0.5, tt), so vref = 0.32 V at tt (0.25 V ff_hot, 0.37 V ss_cold).
* L 0.25 against the detector's 0.18: the shorter detector's vth moves more
* over process (table vth_sat L 0.15: 0.552 to 0.690 V; L 0.5: 0.524 to
* 0.627 V), which offsets the replica's Ut term at the hot and cold corners.
XMREP  vref  vref  vss  vss  sky130_fd_pr__nfet_01v8  w=16  l=0.25  ad=4.64  as=4.64  pd=32.58  ps=32.58

* 0.5 pF holds vref while the three R return an event's charge
* (vref moves by 55 mV in the +5 V pulse at tt and settles in a few us)
XCREF  vref  vss        sky130_fd_pr__cap_mim_m3_1  w=16  l=16

* ---------------------------------------------------------------------------
* Supply-good node
* ---------------------------------------------------------------------------
* sg gates every detector through its cascode. A collapse drags sg down with
* vdd, and after a fast power-up vbp sits at vdd for several us, so Mp_sg is
* off and sg stays low. The up channels are blind for 1.8 to 5 us after the
* -6 V pulse and 6 to 15 us after the end of a 1 us ramp, which covers the
* up nodes' overshoot when the supply returns.
* one 1/2 unit, 10.5 nA at tt (7.3 to 14.9 nA), into about 17 fF of sg
XMSG   sg    vbp   vdd  vdd  sky130_fd_pr__pfet_01v8  w=1   l=2     ad=0.29  as=0.29  pd=2.58   ps=2.58
XCSG   sg    vss        sky130_fd_pr__cap_mim_m3_1  w=2   l=2

.ends havel_up_bias
