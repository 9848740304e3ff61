* HAVEL powerup bench: VDD ramp from 0 to {vdd} in 100 us
* ---------------------------------------------------------------------------
* powerup.sp  Clamp current and flag clear at power-up
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
vstress_vdd  stress_vdd  supply_dc  pwl(0 {-vdd}  1u {-vdd}  101u 0)
vstress_vss  stress_vss  0          0

.tran 20n 131u 0 20n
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
