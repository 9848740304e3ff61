* HAVEL powerup bench: VDD ramps from 0 to {vdd} in 1 us, 10 us and 100 us
* ---------------------------------------------------------------------------
* powerup.sp  Flag clear, clamp current and bias start-up at power-up
* ---------------------------------------------------------------------------
.include $ROOT/benches/fixture.inc

* stress
.param ramp_us=100
vstress_vdd  stress_vdd  supply_dc  pwl(0 {-vdd}  1u {-vdd}  {(1+ramp_us)*1u} 0)
vstress_vss  stress_vss  0          0

.control
set num_threads=1
set wr_singlescale wr_vecnames
option numdgt=8

* one run for each ramp, each held 40 us past the end of its ramp
foreach ramp 1 10 100
  alterparam ramp_us=$ramp
  reset
  save vdd vss flag xdut.vbp @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
  save stress_vdd stress_vss up0 up1 up2 dn0 dn1 dn2
  let stop = ($ramp + 41)*1e-6
  tran 20n $&stop 0 20n
  let iclamp = @m.xdut.xclamp.xm1.msky130_fd_pr__nfet_01v8[id]
  let vbp = v(xdut.vbp)
  let source = v(stress_vdd) - v(stress_vss)
  wrdata ramp_{$ramp}us.txt vdd vss flag vbp iclamp source up0 up1 up2 dn0 dn1 dn2
end
.endc
.end
