powerdown: supply current after EN falls from regulation; the post adds the shaper's, from powerdown_shaper.sp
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
Ven ens 0 pwl(0 0 100n 0 100.2n {vdd} 5u {vdd} 5.0002u 0)
Ren ens en 1k
Vsp sps 0 {vdd}
Rsp sps spread 1k

* MACRO AND LOAD
Xdut vdd 0 vout vout vref clk en spread enkshapedpump
Xload vout 0 tb_load iref={iload}

.control
set filetype=binary
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
tran 2n 11u 0 200p
write powerdown.raw
listing expand
rusage time
.endc
.end
