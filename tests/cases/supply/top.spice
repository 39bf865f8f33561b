* Small top for the probe's tests
.subckt small VDD VSS VOUT VSENSE CLK
Xa VDD VSS VOUT
+ CLK blocka
Xb VSENSE MID VSS blockb
Xc VOUT VSS cap_cmim w=10u l=10u
Rm MID VSS 1k
Aclk [CLK] [clk_d] adc
.model adc adc_bridge in_low=0.4 in_high=0.8
.ends small
