* HAVEL dip bench: 1.44 V, 2 ns VDD dip with 0.5 ns edges
* ---------------------------------------------------------------------------
* dip.sp  Dn code of a dip between the dn1 and dn2 windows
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
* The spike's shape, negative. With the converter on the pins the source's
* 1.44 V gives a dip of about 1.40 V at the pins, between dn1's window
* (0.90 to 1.30 V) and dn2's (1.50 to 2.10 V).
vstress_vdd  stress_vdd  supply_dc  pwl(0 0  1u 0  1.0005u -1.44  1.002u -1.44  1.0025u 0)
vstress_vss  stress_vss  0          0

.tran 5n 12u 0 5n
.control
set num_threads=1
save vdd vss flag up0 up1 up2 dn0 dn1 dn2
run
set wr_singlescale wr_vecnames
option numdgt=8
wrdata waves.txt vdd vss flag up0 up1 up2 dn0 dn1 dn2
.endc
.end
