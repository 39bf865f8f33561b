regulation: whole macro with the spread clock, woken from power-down, eight level holds measured
.include cells/enkshapedpump.spice
.include benches/tb_parts.spice
.param iload=100u

* SUPPLY AND INPUTS
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vref vrefs 0 0.3
Rref vrefs vref 10k
Vclk clks 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
Rclk clks clk 50
Ven ens 0 pwl(0 0 100n 0 100.2n {vdd})
Ren ens en 1k
Vsp sps 0 {vdd}
Rsp sps spread 1k

* MACRO AND LOAD
Xdut vdd 0 vout vout vref clk en spread enkshapedpump
Vload vout vsink 0
Xload vsink 0 tb_load iref={iload}
* The threshold replicas have a supply of their own, so that their net 2 uA is not read as the macro's
Vdt vdts 0 {vdd}
Rdt vdts vddt 0.5
Xth t1 t2 t3 t4 vddt 0 tb_thresholds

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
