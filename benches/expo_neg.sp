* HAVEL expo_neg bench: -6 V exponential pulse on VDD, 1 ns rise, 50 ns decay
* ---------------------------------------------------------------------------
* expo_neg.sp  Flag and latch time after a -6 V pulse
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
* rise time constant 0.455 ns gives 1 ns from 10 to 90 %
vstress_vdd  stress_vdd  supply_dc  exp(0 -6  1u 0.455n  1.0025u 50n)
vstress_vss  stress_vss  0          0

.tran 5n 12u 0 5n
.control
set num_threads=1
save vdd vss flag vsupply#branch @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
save up0 up1 up2 dn0 dn1 dn2
save xdut.rc xdut.u0 xdut.u1 xdut.u2 xdut.d0 xdut.d1 xdut.d2 xdut.g1 xdut.g2
run
let iclamp = @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
let isupply = -i(vsupply)
let rc = v(xdut.rc)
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
wrdata waves.txt vdd vss flag iclamp isupply up0 up1 up2 dn0 dn1 dn2 rc u0 u1 u2 d0 d1 d2 g1 g2
.endc
.end
