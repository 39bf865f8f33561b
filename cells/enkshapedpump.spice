* enkshapedpump: regulated voltage doubler with spread-spectrum pump clock
.subckt enkshapedpump VDD VSS VOUT VSENSE VREF CLK EN SPREAD

* ANALOG BLOCKS
Xsu EN VREF VOUT VFB SRUN BIASOK VDD VSS ENI ENB POR VREFS RUN startup
Xota VREFS VFB VG ENI RUN VDD VSS BIASOK ota
Xdiv VSENSE VFB VSS divider
Xgd PCLK ENI RUN VOUT VDD VSS P1 P2B G1 G2 gate_driver
Xps VDD VSS VOUT VG G1 G2 P1 P2B ENB pump_switches

* OUTPUT CAPACITOR
* 300 pF, Metal5 plate on VSS
XCO VOUT VSS cap_cmim w=447.2u l=447.2u

* SHAPER
* The RTL runs in d_cosim on the switched rail VDDS. Its outputs reach the analog side through the
* clamps and kit buffers of shaper_supply, as the synthesised cells' outputs would.
Xss ENI PCLKS RUNS VDD VSS VDDS SHEN PCLK SRUN shaper_supply
Aclkin [CLK SHEN POR SPREAD] [clk_d en_d por_d spread_d] shaper_adc
Ashaper [clk_d en_d por_d spread_d] [pclk_d run_d] shaper_rtl
Apclk [pclk_d run_d] [PCLKS RUNS] shaper_dac

* The model's delay stands for the clock gate, a flop and an output gate at typical, and the bridge's
* 200 ps edges for a cell output into the buffer. With 60 ps edges the transient stopped with
* "timestep too small" at a PCLK edge.
.model shaper_rtl d_cosim simulation="$ROOT/build/shaper/shaper_cosim.so" delay=300p
.model shaper_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=10p fall_delay=10p
.model shaper_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=2f t_rise=200p t_fall=200p

* WIRE LOADS
* VOUT: 0.3 mm of wide Metal4 between the output capacitor, the switches and the pin
XWV VOUT VSS cparasitic c=60f
XWS VSENSE VSS cparasitic c=20f
XWC CLK VSS cparasitic c=8f
XWP PCLK VSS cparasitic c=20f
XWR SRUN VSS cparasitic c=20f
XWG VG VSS cparasitic c=15f
.ends enkshapedpump
