* The cells of bench supply_table
* ota, extracted by the project
* ota
.subckt ota VREFS VFB VG ENI RUN VDD VSS BIASOK
.ends
* pump_switches, extracted by the project
* pump_switches
.subckt pump_switches VDD VSS VOUT VG G1 G2 P1 P2B ENB
.ends
* divider
.subckt divider VOUT VFB VSS
.ends
