* Regulation's circuit around the macro: supply, inputs, the macro, its load and the threshold replicas.
* Included by benches/regulation.sp and benches/supply_table.sp, so that the supply table runs
* regulation's stimulus. The deck includes the top first (cells/enkshapedpump.spice, or the supply
* table's probed copy, which keeps the top's name) and benches/tb_parts.spice, and sets iload.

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
Xload vsink 0 tb_load iref={iload}
* The threshold replicas have a supply of their own, so that their net 2 uA is not read as the macro's
Vdt vdts 0 {vdd}
Rdt vdts vddt 0.5
Xth t1 t2 t3 t4 vddt 0 tb_thresholds
