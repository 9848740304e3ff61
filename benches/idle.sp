* HAVEL idle bench: power-up in 20 us, then static current
* ---------------------------------------------------------------------------
* idle.sp  Static supply current after power-up
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
* A 20 us ramp keeps the run short; the current is read 10 to 20 us after it.
vstress_vdd  stress_vdd  supply_dc  pwl(0 {-vdd}  1u {-vdd}  21u 0)
vstress_vss  stress_vss  0          0

.tran 20n 43u 0 20n
.control
set num_threads=1
save vdd vss flag vsupply#branch @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
run
let iclamp = @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
let isupply = -i(vsupply)
set wr_singlescale wr_vecnames
option numdgt=8
wrdata waves.txt vdd vss flag iclamp isupply
.endc
.end
