loop: regulation loop gain by a multi-tone voltage injection in series with the divider, shaper running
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
Xdut vdd 0 vout vsense vref clk en spread enkshapedpump
Xload vout 0 tb_load iref={iload}

* INJECTION
* Ten tones of 2 mV, each a whole number of cycles in the 14 us window from 6.1 us, none on another's
* harmonic (measure.pick_tones(10, 120e3, 3e6, 14e-6)). VSENSE is the divider side.
Vt01 vout t01 sin(0 2m 142.8571k)
Vt02 t01 t02 sin(0 2m 214.2857k)
Vt03 t02 t03 sin(0 2m 357.1429k)
Vt04 t03 t04 sin(0 2m 500k)
Vt05 t04 t05 sin(0 2m 785.7143k)
Vt06 t05 t06 sin(0 2m 928.5714k)
Vt07 t06 t07 sin(0 2m 1214.286k)
Vt08 t07 t08 sin(0 2m 1642.857k)
Vt09 t08 t09 sin(0 2m 2071.429k)
Vt10 t09 vsense sin(0 2m 2928.571k)

.save v(vout) v(vsense)
* A tenth of the default relative tolerance: with the default, the run at ff_hot and 100 uA stopped
* 1.28 us in as M2's sense chain switched (design failure "Timestep too small in long runs").
.option reltol=1e-4

.control
set wr_singlescale
set wr_vecnames
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
tran 2n 20.1u 0 200p
wrdata loop.txt v(vout) v(vsense)
rusage time
.endc
.end
