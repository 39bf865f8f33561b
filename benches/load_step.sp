load_step: the load stepped from 0 to 100 uA and back in 10 ns, shaper running
.include cells/enkshapedpump.spice
.include benches/tb_parts.spice
.param trise=6.1u tfall=13.1u tedge=10n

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
Xload vsink 0 step_load

* STEPPED LOAD
* tb_load's mirror, with its reference current stepped. The 1 nA floor keeps the mirror's gates from
* floating at no load.
.subckt step_load OUT VSS
Vsup sup VSS 3.3
Iref sup in pwl(0 1n {trise} 1n {trise+tedge} 100u {tfall} 100u {tfall+tedge} 1n)
Xm OUT in VSS tb_mirror
.ends step_load

.save v(vout) i(vload)

.control
set wr_singlescale
set wr_vecnames
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
tran 2n 20.1u 0 200p
wrdata load_step.txt v(vout) i(vload)
rusage time
.endc
.end
