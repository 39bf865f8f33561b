* The cells of bench BENCH
* ota, extracted by the project
* ota
.subckt ota VREFS VFB VG ENI RUN VDD VSS BIASOK
.ends
* gate_driver, extracted by the project
* gate_driver
.subckt gate_driver PCLK ENI RUN VOUT VDD VSS P1 P2B G1 G2
.ends
* pump_switches, extracted by the project
* pump_switches
.subckt pump_switches VDD VSS VOUT VG G1 G2 P1 P2B ENB
.ends
* divider
.subckt divider VOUT VFB VSS
.ends
