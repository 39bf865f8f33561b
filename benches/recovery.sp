recovery: output lost with EN high (CLK stopped, overload) and a wake-up aborted by EN, at 100 uA
.include cells/enkshapedpump.spice
.include benches/tb_parts.spice
.param event=1
.param iload=100u

* EVENTS
* 1, 2: CLK stopped for 8 us, PCLK low or high. 3: 300 uA for 4 us. 4, 5: EN low at 0.6 or 1.2 us.
* Events 1 to 3 start 6 us after EN, on the wake-up's slow tail: VOUT is then 2.3 mV (tt) and 7.9 mV
* (ss_cold) above its final value, small against the 2 % band. A time of 1 s is never reached.
.param tevent=6.1u
.param tstop={event<=2 ? tevent : 1}
.param tover={event==3 ? tevent : 1}
.param toff={event==4 ? 0.6u : event==5 ? 1.2u : 1}
.csparam tend={event<=2 ? 23.5u : event==3 ? 19.5u : 7u}

* SUPPLY AND INPUTS
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vref vrefs 0 0.3
Rref vrefs vref 10k
Vclk clkraw 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
Bclk clks 0 v=v(clkraw)*v(clkon)
Rclk clks clk 50
Ven ens 0 pwl(0 0 100n 0 100.2n {vdd} {toff} {vdd} {toff+0.2n} 0)
Ren ens en 1k
Vsp sps 0 {vdd}
Rsp sps spread 1k

* CLOCK GATE
* CLK is held low from the first falling edge after tstop after which PCLK is in the wanted state (low for
* event 1, high for event 2), and released at the falling edge 320 periods later, so that it stops and
* returns with whole pulses. The shaper moves PCLK on CLK's falling edges too, so the stop flop samples
* PCLK 2 ns after the edge, once PCLK has settled, while CLK is still low. The 8 us delay is shortened
* by half a period so that the release flop sees it at that edge.
Vrequest request 0 pwl(0 0 {tstop} 0 {tstop+1n} {vdd})
Vwant want 0 {event==2 ? 0 : vdd}
Bpclk pclkcopy 0 v=v(xdut.pclk)
Asample [clkraw pclkcopy request want] [clk_d pclk_d request_d want_d] gate_adc
Ainvert clk_d clkn_d gate_inverter
Amatch [pclk_d want_d] match_d gate_xor
Astart [request_d match_d] start_d gate_and
Ahold [start_d stopped_d] hold_d gate_or
Asettle clkn_d clks_d gate_settle
Astop hold_d clks_d NULL NULL stopped_d NULL gate_flop
Adelay stopped_d late_d gate_wait
Arelease late_d clkn_d NULL NULL released_d NULL gate_flop
Arun [stopped_d ~released_d] run_d gate_nand
Aon [run_d] [clkon] gate_dac
.model gate_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
.model gate_inverter d_inverter rise_delay=100p fall_delay=100p
.model gate_xor d_xor rise_delay=100p fall_delay=100p
.model gate_and d_and rise_delay=100p fall_delay=100p
.model gate_or d_or rise_delay=100p fall_delay=100p
.model gate_nand d_nand rise_delay=100p fall_delay=100p
.model gate_flop d_dff clk_delay=1n set_delay=1n reset_delay=1n rise_delay=100p fall_delay=100p ic=0
.model gate_wait d_buffer rise_delay=7.9875u fall_delay=100p
.model gate_settle d_buffer rise_delay=2n fall_delay=2n
.model gate_dac dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=200p t_fall=200p

* MACRO AND LOAD
Xdut vdd 0 vout vout vref clk en spread enkshapedpump
Vload vout vsink 0
Xload vsink 0 tb_load iref={iload}
Xover vsink 0 overload

* OVERLOAD
* tb_load's mirror, with its reference stepped from 1 nA to 200 uA and back in 10 ns
.subckt overload OUT VSS
Vsup sup VSS 3.3
Iref sup in pwl(0 1n {tover} 1n {tover+10n} 200u {tover+4u} 200u {tover+4u+10n} 1n)
Xm OUT in VSS tb_mirror
.ends overload

.save v(vout) v(xdut.pclk) v(clkon) i(vdd) i(vload) v(xdut.run) v(xdut.por) v(xdut.vg) v(xdut.vrefs)
+ v(xdut.vfb) v(xdut.xsu.vld) v(xdut.xsu.pre) v(xdut.xsu.pcg) v(xdut.xota.zero) v(xdut.xota.ctl)
+ v(xdut.g1) v(xdut.g2) v(xdut.xps.ct) v(xdut.xps.cb)

.control
set wr_singlescale
set wr_vecnames
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
tran 2n $&tend 0 200p
wrdata recovery.txt v(vout) v(xdut.pclk) v(clkon) i(vdd) i(vload)
wrdata recovery_inner.txt v(xdut.run) v(xdut.por) v(xdut.vg) v(xdut.vrefs) v(xdut.vfb) v(xdut.xsu.vld) v(xdut.xsu.pre) v(xdut.xsu.pcg) v(xdut.xota.zero) v(xdut.xota.ctl) v(xdut.g1) v(xdut.g2) v(xdut.xps.ct) v(xdut.xps.cb)
rusage time
.endc
.end
