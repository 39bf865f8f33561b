accuracy: mean output voltage over 1 us from 5 us after EN, one mismatch sample a run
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
Xload vout 0 tb_load iref={iload}

.save v(vout)

* OPERATING POINT AND TOLERANCES
* Newton starts from the power-down state, PCG at VDD through XPCE and XPCV and MPC off. From all
* nodes at zero, gmin stepping for sample 7 at ss_cold, no load, followed a state with PCG pulled low
* and MPC on, and every op aid failed (design failure "Second operating point in power-down").
.nodeset v(xdut.xsu.pcg)={vdd}
* The tighter charge tolerance lets the gate driver's small nodes limit the step, and xtrtol takes
* back the trtol of 1 that the XSPICE devices force. With 1 pC a sample at ff_hot stopped at a
* transfer start (design failure "Timestep too small with the extracted gate driver").
.option chgtol=3e-14 xtrtol=7

.control
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
* The window opens 5 us after EN, two loop time constants after the slowest wake-up (ss_cold). It
* still holds the wake-up's tail, a few mV above the final value (about 8 mV at ss_cold), which the
* figure carries (design failure "Slow tail in the accuracy window"). It is 1 us long, about 16 pump
* periods, so a part period left over at its end moves the mean by at most half the ripple over 16,
* under 1 mV at the 28 mV of the CI runs. Against the 2 us window it replaces it reads up to 6 mV
* higher (CI runs of 3344ce4 and 5edf4e7) and saves about 14 % of each of the 48 runs' CPU time.
tran 2n 6.1u 0 200p
meas tran vout_mean_v avg v(vout) from=5.1u to=6.1u
rusage time
.endc
.end
