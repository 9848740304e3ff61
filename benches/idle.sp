* HAVEL idle bench: power-up in 20 us, then static current
* ---------------------------------------------------------------------------
* idle.sp  Static supply current after power-up
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
* A 20 us ramp keeps the run short. The current is read 10 to 20 us after the
* pin reaches 0.999 of {vdd}, which waits for the flag to clear, because the
* latch powers up set and its 40 uA drop 4 mV in the two 50 ohm sources. The
* run leaves room for a clear up to the 20 us limit (it ended inside the
* window at ss_cold with 43 us).
vstress_vdd  stress_vdd  supply_dc  pwl(0 {-vdd}  1u {-vdd}  21u 0)
vstress_vss  stress_vss  0          0

.tran 20n 63u 0 20n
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
