round: whole macro over one round of the shaper after settling, spread or fixed 16 MHz clock
.include cells/enkshapedpump.spice
.include benches/tb_parts.spice
.param iload=100u fixed=0

* CLOCK CHOICE
* With SPREAD low the shaper passes CLK straight to PCLK, so the fixed-clock run feeds CLK at 16 MHz
* in place of the 40 MHz bench clock. That is the specification's comparison clock.
.param clock_period={fixed > 0.5 ? 62.5n : 25n}
.param spread_level={fixed > 0.5 ? 0 : vdd}

* SUPPLY AND INPUTS
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vref vrefs 0 0.3
Rref vrefs vref 10k
Vclk clks 0 pulse(0 {vdd} 0 200p 200p {clock_period/2-200p} {clock_period})
Rclk clks clk 50
Ven ens 0 pwl(0 0 100n 0 100.2n {vdd})
Ren ens en 1k
Vsp sps 0 {spread_level}
Rsp sps spread 1k

* MACRO AND LOAD
Xdut vdd 0 vout vout vref clk en spread enkshapedpump
Vload vout vsink 0
Xload vsink 0 tb_load iref={iload}

.save v(vout) v(xdut.pclk) v(xdut.vg)

.control
set wr_singlescale
set wr_vecnames
* Steps of at most 200 ps, as in regulation (design failure "Timestep too small in long runs")
tran 2n 40.1u 0 200p

* 8 us from EN to settle, then 32 us, the length of one round
meas tran vout_mean_v avg v(vout) from=8.1u to=40.1u
meas tran vout_pp pp v(vout) from=8.1u to=40.1u
let ripple_mv = vout_pp*1000
print ripple_mv
wrdata round.txt v(vout) v(xdut.pclk) v(xdut.vg)
rusage time
.endc
.end
