* The cells of bench BENCH
* ota
.subckt ota VREFS VFB VG ENI RUN VDD VSS BIASOK
.ends
* divider
.subckt divider VOUT VFB VSS
.ends
