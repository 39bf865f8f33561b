shaper_wake: the switched shaper on the kit's standard-cell transistors waking beside its RTL
.include $ROOT/build/shaper/shaper_cells.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLY AND INPUTS
* ENI rises at 50 ns with CLK running; POR is low throughout, so that only SHEN holds the reset
Vdd vsupply 0 {vdd}
Rdd vsupply vdd 0.5
Vclk clks 0 pulse(0 {vdd} 0 200p 200p 12.3n 25n)
Rclk clks clk 50
XWC clk 0 cparasitic c=8f
Veni enis 0 pwl(0 0 50n 0 50.2n {vdd})
Reni enis eni 1k
XWE eni 0 cparasitic c=40f
Vpor pors 0 0
Rpor pors por 1k
Vsp sps 0 {vdd}
Rsp sps spread 1k

* SWITCHED SHAPER
Xss eni pclks runs vdd 0 vdds shen pclk srun shaper_supply
Xshaper clk shen por spread pclks runs vdds 0 shaper_cells
XWP pclk 0 cparasitic c=20f
XWR srun 0 cparasitic c=20f

* RTL ON THE SAME INPUTS
Aclkin [clk shen por spread] [clk_d en_d por_d spread_d] shaper_adc
Ashaper [clk_d en_d por_d spread_d] [pclk_d run_d] shaper_rtl
Apclk [pclk_d run_d] [pclk_rtl run_rtl] shaper_dac
XWPR pclk_rtl 0 cparasitic c=20f
XWRR run_rtl 0 cparasitic c=20f
.model shaper_rtl d_cosim simulation="$ROOT/build/shaper/shaper_cosim.so" delay=300p
.model shaper_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model shaper_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=2f t_rise=200p t_fall=200p

* The cells' run stopped with "timestep too small" at 0.26 us (ff_hot) and 0.33 us (ss_cold) with steps of
* at most 200 ps, and at 0.48 us (ff_hot) with 100 ps. It runs through with 100 ps and the tighter relative
* tolerance, in 300 CPU s at ff_hot; 50 ps steps took 460 s.
.option reltol=1e-4

.save v(vdd) v(vdds) v(eni) v(shen) v(pclk) v(pclk_rtl) v(srun) v(run_rtl) i(vdd)

.control
set filetype=binary
tran 1n 0.66u 0 100p
write shaper_wake.raw
rusage time
.endc
.end
