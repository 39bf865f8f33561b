regulation: whole macro with the spread clock, woken from power-down, eight level holds measured
.include cells/enkshapedpump.spice
.include benches/tb_parts.spice
.param iload=100u

.include benches/regulation_circuit.spice

.save v(vout) v(vdd) i(vdd) i(vload) v(xdut.vg) v(xdut.pclk) v(xdut.g1) v(xdut.g2) v(xdut.p1) v(xdut.p2b)
.save v(xdut.xps.ct) v(xdut.xps.cb) v(xdut.xps.vdrv) v(t1) v(t2) v(t3) v(t4)

.control
set wr_singlescale
set wr_vecnames
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
tran 2n 24.1u 0 200p

* 8 us from EN to settle, then eight level holds of 32 pump periods
meas tran vout_mean_v avg v(vout) from=8.1u to=24.1u
meas tran vout_pp pp v(vout) from=8.1u to=24.1u
let ripple_mv = vout_pp*1000
print ripple_mv
wrdata regulation.txt v(vout) v(vdd) i(vdd) i(vload) v(xdut.vg) v(xdut.pclk) v(xdut.g1) v(xdut.g2) v(xdut.p1) v(xdut.p2b) v(xdut.xps.ct) v(xdut.xps.cb) v(xdut.xps.vdrv) v(t1) v(t2) v(t3) v(t4)
rusage time
.endc
.end
