gate_driver alone: 16 MHz clock into the pump switches' gate loads, gaps between the halves
.include benches/tb_parts.spice

* SUPPLIES
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vout vouts 0 1.8
Rout vouts vout 10

* INPUTS
* PCLK from a 50 ohm source with 200 ps edges; RUN rises after four periods of charge and boot alone
Vclk clks 0 pulse(0 {vdd} 100n 200p 200p 31.05n 62.5n)
Rclk clks pclk 50
Veni enis 0 pwl(0 0 20n 0 21n {vdd})
Reni enis eni 1k
Vrun runs 0 pwl(0 0 350n 0 351n {vdd})
Rrun runs run 1k

* DEVICE UNDER TEST
Xdut pclk eni run vout vdd 0 p1 p2b g1 g2 gate_driver

* GATE LOADS
* M3, M4 and M2 as the driver's own figures give them, M1 taken equal to M2; 15 fF of gate line each
Cp1 p1 0 95f
Cp2b p2b 0 215f
Cg2 g2 0 315f
Cg1 g1 0 315f
Xth t1 t2 t3 t4 vdd 0 tb_thresholds

.save v(pclk) v(vdd) v(vout) v(p1) v(p2b) v(g1) v(g2) v(t1) v(t2) v(t3) v(t4)

.control
set wr_singlescale
set wr_vecnames
tran 10p 1.2u 0 20p
meas tran g1_high max v(g1) from=0.6u to=1.2u
meas tran g2_low min v(g2) from=0.6u to=1.2u
* One point every 10 ps: the raw steps repeat a time at the source breakpoints
linearize v(pclk) v(vdd) v(vout) v(p1) v(p2b) v(g1) v(g2) v(t1) v(t2) v(t3) v(t4)
wrdata gate_driver_tb.txt v(pclk) v(vdd) v(vout) v(p1) v(p2b) v(g1) v(g2) v(t1) v(t2) v(t3) v(t4)
.endc
.end
