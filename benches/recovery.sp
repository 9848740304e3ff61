* HAVEL recovery bench: codes one burst period after a supply reversal
* ---------------------------------------------------------------------------
* recovery.sp  -6 V pulse, 1 V spike, -6 V pulse and dip, 10 us apart
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
* Four sources in series on the vdd side, one for each event. Each -6 V
* pulse reverses the supply and drags the converter's bias nodes below vss,
* so the spike and the dip 10 us later are graded only if those nodes are
* back at rest within a burst period.
vstress_vdd     stress_vdd  pulse_first   exp(0 -6  1u 0.455n  1.0025u 50n)
vstress_spike   pulse_first spike_out     pwl(0 0  11u 0  11.0005u 1  11.002u 1  11.0025u 0)
vstress_second  spike_out   pulse_second  exp(0 -6  21u 0.455n  21.0025u 50n)
vstress_dip     pulse_second supply_dc    pwl(0 0  31u 0  31.0005u -1.44  31.002u -1.44  31.0025u 0)
vstress_vss     stress_vss  0             0

.tran 5n 42u 0 5n
.control
set num_threads=1
save vdd vss flag up0 up1 up2 dn0 dn1 dn2
* bias nodes of the core and the converter, and the converter's CR nodes
save xdut.vbp xdut.vref_up xdut.sg_up xdut.vg_dn
save xdut.u0 xdut.u1 xdut.u2 xdut.d0 xdut.d1 xdut.d2 xdut.g1 xdut.g2
run
let vbp = v(xdut.vbp)
let vref_up = v(xdut.vref_up)
let sg_up = v(xdut.sg_up)
let vg_dn = v(xdut.vg_dn)
let u0 = v(xdut.u0)
let u1 = v(xdut.u1)
let u2 = v(xdut.u2)
let d0 = v(xdut.d0)
let d1 = v(xdut.d1)
let d2 = v(xdut.d2)
let g1 = v(xdut.g1)
let g2 = v(xdut.g2)
set wr_singlescale wr_vecnames
option numdgt=8
wrdata waves.txt vdd vss flag up0 up1 up2 dn0 dn1 dn2 vbp vref_up sg_up vg_dn u0 u1 u2 d0 d1 d2 g1 g2
.endc
.end
