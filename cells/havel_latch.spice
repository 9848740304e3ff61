* ---------------------------------------------------------------------------
* havel_latch.spice  Self-resetting latch with its bias leg
* ---------------------------------------------------------------------------
.subckt havel_latch vdd vss rc rcb q vbp

* ---------------------------------------------------------------------------
* Bias leg
* ---------------------------------------------------------------------------
* MPB: five 1/2 units at 10.5 nA/um, gm/ID 17 (tt), Vsg 0.86 V
* I_B = (VDD - Vsg)/R_B: 53 nA at tt, 74 nA at ff_hot, 37 nA at ss_cold
XMPB1  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPB2  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPB3  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPB4  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMPB5  vbp  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58

* R_B 17 Mohm, drawn over an n-well on vdd so that its capacitance rides on vdd
XRB    vbp  vss  vdd       sky130_fd_pr__res_high_po  w=0.35  l=18000

* C_vbp: 100 um2 of gate from vbp to vdd, so that vbp rides on vdd
* Without it an overshoot pumps vbp up and Mp1 stops for microseconds.
XCB    vdd  vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=10  l=10  ad=2.9  as=2.9  pd=20.6  ps=20.6

* ---------------------------------------------------------------------------
* Timing current
* ---------------------------------------------------------------------------
* Mp1: two units of MPB, ratio 0.4, I_P1 = 21 nA at tt (15 to 30 nA)
* gm/ID table, pfet L 2: w10 1.13 and dvth10 76 mV (tt); unit devices of
* one size keep the mirror ratio free of that width effect
XMP1A  a    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMP1B  a    vbp  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1  l=2  ad=0.29  as=0.29  pd=2.58  ps=2.58

* C_a 32 fF: with I_P1 and a trip level of 0.74 V, about 1.8 us of latch time
XCA    a    vss       sky130_fd_pr__cap_mim_m3_1  w=4  l=4

* ---------------------------------------------------------------------------
* Set and output devices
* ---------------------------------------------------------------------------
* gm/ID table (tt), nfet L 0.5: vth_sat 0.58 V, 7.9 uA/um at gm/ID 10
* Mn1: two 4/0.5 units, 17 uA/um at Vgs 0.9 V, empty node a within the spike
* at every corner. The second unit lowers the rc level at which the latch sets
* against Mfb's 1.1 uA by about 30 mV, below the input inverter's threshold.
* L = 0.5 keeps its leakage near 20 pA at ff_hot, far below I_P1.
XMN1A  a    rc   vss  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58
XMN1B  a    rc   vss  vss  sky130_fd_pr__nfet_01v8  w=4     l=0.5   ad=1.16  as=1.16  pd=8.58  ps=8.58

* Mp2 against Mn2: Mn2 sinks 49 uA (117 uA/um at L = 1), which Mp2 matches at
* Vsg 1.04 V, so q trips when node a reaches 0.74 V
XMP2   q    a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMN2   q    rcb  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.12  as=0.12  pd=1.42  ps=1.42

* regeneration from q onto node a: 1.1 uA on at tt, channel leakage below 1 fA when off
XMFB   a    q    vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.42  l=8     ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends havel_latch
