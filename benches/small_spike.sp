* HAVEL small_spike bench: 0.3 V, 2 ns VDD spike with 0.5 ns edges
* ---------------------------------------------------------------------------
* small_spike.sp  Flag for a 0.3 V spike
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
vstress_vdd  stress_vdd  supply_dc  pwl(0 0  1u 0  1.0005u 0.3  1.002u 0.3  1.0025u 0)
vstress_vss  stress_vss  0          0

.tran 5n 12u 0 5n
.control
set num_threads=1
save vdd vss flag vsupply#branch @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
save up0 up1 up2 dn0 dn1 dn2
run
let iclamp = @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
let isupply = -i(vsupply)
set wr_singlescale wr_vecnames
option numdgt=8
wrdata waves.txt vdd vss flag iclamp isupply up0 up1 up2 dn0 dn1 dn2
.endc
.end
