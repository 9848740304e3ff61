* HAVEL spike bench: 1 V, 2 ns VDD spike with 0.5 ns edges
* ---------------------------------------------------------------------------
* spike.sp  Flag, latch time and re-arm after a 1 V spike
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
vstress_vdd  stress_vdd  supply_dc  pwl(0 0  1u 0  1.0005u 1  1.002u 1  1.0025u 0)
vstress_vss  stress_vss  0          0

.tran 5n 12u 0 5n
.control
set num_threads=1
save vdd vss flag vsupply#branch @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
save up0 up1 up2 dn0 dn1 dn2
save xdut.rc xdut.xlatch.a xdut.q
run
let iclamp = @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
let isupply = -i(vsupply)

* inner nets for the datasheet's response plot
let rc = v(xdut.rc)
let node_a = v(xdut.xlatch.a)
let q = v(xdut.q)
set wr_singlescale wr_vecnames
option numdgt=8
wrdata waves.txt vdd vss flag iclamp isupply rc node_a q up0 up1 up2 dn0 dn1 dn2
.endc
.end
