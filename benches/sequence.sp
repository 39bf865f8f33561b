sequence: EN rises 2.8 us before CLK starts, at the load current; the loop must not wind up
.include cells/enkshapedpump.spice
.include benches/tb_parts.spice
.param iload=100u

* SUPPLY AND INPUTS
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vref vrefs 0 0.3
Rref vrefs vref 10k
Vclk clks 0 pulse(0 {vdd} 3u 200p 200p 12.3n 25n)
Rclk clks clk 50
Ven ens 0 pwl(0 0 200n 0 200.2n {vdd})
Ren ens en 1k
Vsp sps 0 {vdd}
Rsp sps spread 1k

* MACRO AND LOAD
Xdut vdd 0 vout vout vref clk en spread enkshapedpump
Xload vout 0 tb_load iref={iload}

.save v(vout) v(xdut.g1) v(xdut.vg)

.control
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
tran 2n 10u 0 200p
meas tran vout_peak_v max v(vout) from=0.2u to=10u
meas tran g1_peak_v max v(xdut.g1) from=0.2u to=10u
meas tran vout_final_v avg v(vout) from=8u to=10u
meas tran vg_at_clock_v find v(xdut.vg) at=3u
rusage time
.endc
.end
