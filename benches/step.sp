* HAVEL step bench: 150 mV VDD step with 5 ns edges, held 20 us
* ---------------------------------------------------------------------------
* step.sp  Immunity to a 150 mV supply step
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
vstress_vdd  stress_vdd  supply_dc  pwl(0 0  1u 0  1.005u 0.15  21u 0.15  21.005u 0)
vstress_vss  stress_vss  0          0

.tran 5n 26u 0 5n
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
