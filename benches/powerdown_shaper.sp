powerdown_shaper: the synthesised shaper on the kit's standard-cell transistors behind its power switch, in power-down
* Run by benches/powerdown_post.py for each powerdown run: it puts that run's models, options,
* temperature and parameters, the kit's standard cells and the shaper's netlist after the title.
* Simulated apart from the macro because its 201 cells made the power-down run 23 times slower.
* The state is the one that the start-up block holds the shaper in: ENI low, so the header is open,
* VDDS pulled to VSS and SHEN low, POR high, CLK still running at 40 MHz into the cells.
* The current is the whole of shaper_supply and the cells. The macro's run counts shaper_supply as
* well, so its leakage is counted twice.

* SUPPLY AND INPUTS
Vdd vsupply 0 {vdd}
Rdd vsupply vdd 0.5
Vclk clks 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
Rclk clks clk 50
XWC clk 0 cparasitic c=8f
Veni enis 0 0
Reni enis eni 1k
Vspr sprs 0 {vdd}
Rspr sprs por 1k
Vssp ssps 0 {vdd}
Rssp ssps spread 1k

* SWITCHED SHAPER AND ITS LOADS
Xss eni pclks runs vdd 0 vdds shen pclk srun shaper_supply
Xshaper clk shen por spread pclks runs vdds 0 shaper_cells
XWP pclk 0 cparasitic c=20f
XWR srun 0 cparasitic c=20f

.control
* 20 CLK periods after the first 50 ns
tran 2n 0.55u 0 200p
meas tran shaper_pd_a avg i(vdd) from=0.05u to=0.55u
rusage time
.endc
.end
