wakeup: EN rises from power-down at the load current; then a 50 ns EN-low pulse and a 200 ns power-down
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
* EN: up at 0.2 us, a 50 ns low pulse at 8 us that the filter must swallow, and a 200 ns low pulse at
* 9 us that just passes it, so that the macro powers down with VOUT still above VDD and wakes again
Ven ens 0 pwl(0 0 200n 0 200.2n {vdd} 8u {vdd} 8.0002u 0 8.05u 0 8.0502u {vdd} 9u {vdd} 9.0002u 0 9.2u 0 9.2002u {vdd})
Ren ens en 1k
Vsp sps 0 {vdd}
Rsp sps spread 1k

* MACRO AND LOAD
Xdut vdd 0 vout vout vref clk en spread enkshapedpump
Xload vout 0 tb_load iref={iload}

.control
set filetype=binary
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
tran 2n 14.5u 0 200p
write wakeup.raw
listing expand
rusage time
.endc
.end
