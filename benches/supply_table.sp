supply_table: whole macro as in regulation, each block's supply pins through a 0 V ammeter
* The probed top is written by benches/supply_probe.py (make supply-table) from cells/enkshapedpump.spice.
.include build/supply_table/enkshapedpump_probed.spice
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
Xdut vdd 0 vout vout vref clk en spread enkshapedpump_probed
Vload vout vsink 0
Xload vsink 0 tb_load iref={iload}

* The threshold replicas have a supply of their own, as in regulation, so that the VDD source carries the macro alone
Vdt vdts 0 {vdd}
Rdt vdts vddt 0.5
Xth t1 t2 t3 t4 vddt 0 tb_thresholds

.save v(vout) v(vdd) i(vdd) i(vload)

.control
set filetype=binary
* Steps of at most 200 ps: longer ones across a switching chain stopped the run (design failure "Timestep too small in long runs").
tran 2n 24.1u 0 200p
write supply_table.raw
rusage time
.endc
.end
