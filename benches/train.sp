* HAVEL train bench: three 1 V spikes 10 us apart
* ---------------------------------------------------------------------------
* train.sp  Separate flags for a train of three spikes
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
vstress_vdd  stress_vdd  supply_dc  pwl(0 0  1u 0  1.0005u 1  1.002u 1  1.0025u 0
+                                       11u 0  11.0005u 1  11.002u 1  11.0025u 0
+                                       21u 0  21.0005u 1  21.002u 1  21.0025u 0)
vstress_vss  stress_vss  0          0

.tran 5n 32u 0 5n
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
