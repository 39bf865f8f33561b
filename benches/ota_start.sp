ota bias reference start-up, after enable and in a slow supply ramp
.include cells/ota.spice

* ramp = 0: VDD steady, ENI rises at ton. ramp = 1: VDD and ENI rise together in tramp.
.param ramp=0 ton=1u tedge=1n tramp=100u
.param tsupply={ramp > 0.5 ? tramp : 1n}
.param vstart={ramp > 0.5 ? 0 : vdd}
.param tenable={ramp > 0.5 ? tramp : ton}
.param venable={ramp > 0.5 ? vdd : 0}

* SUPPLY
Vdd vdd 0 PWL(0 {vstart} {tsupply} {vdd})

* DEVICE UNDER TEST
Xdut refs fb vg eni run vdd 0 biasok ota

* PASS DEVICE LOAD
XMPP drv vg vdd vdd sg13_lv_pmos w=40u l=0.2u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
Edrv drv_source 0 vdd 0 0.75
Rdrv drv_source drv 1k

* INPUTS
Vfb fb_source 0 0.3
Rfb fb_source fb 100k
Vref ref_source 0 0.3
Rref ref_source refs 10k

* ENABLE AND RUN
* ENI comes from logic on the same supply, so in the ramp it follows VDD
Veni eni_source 0 PWL(0 0 {tenable} {venable} {tenable+tedge} {vdd})
Reni eni_source eni 1k
Vrun run_source 0 0
Rrun run_source run 1k

.control
set noaskquit

* ENABLE WITH VDD STEADY
* the reference current is read as the voltage across RB
alterparam ramp=0
reset
tran 1n 6u
let vrb = v(xdut.vdd_bias)-v(xdut.degen)
meas tran vrb_enable find vrb at=6u
let outside = abs(vrb/vrb_enable-1) gt 0.05
let start_enable_us = 1e6*(vecmax(time*outside)-1u)
let vrb_enable_mv = 1000*vrb_enable
print start_enable_us vrb_enable_mv
set enable_time = $&start_enable_us

* SLOW SUPPLY RAMP WITH ENI HIGH
* Every node starts at 0 V with VDD (uic). The time is counted from VDD passing
* 1.08 V, and a current already within 5 % by then counts as 0.
alterparam ramp=1
reset
tran 20n 110u uic
let vrb = v(xdut.vdd_bias)-v(xdut.degen)
meas tran vrb_ramp find vrb at=110u
let outside = abs(vrb/vrb_ramp-1) gt 0.05
let settled_time = vecmax(time*outside)
meas tran vdd_settled_v find v(vdd) at=settled_time
let vdd_time = 100u*1.08/v(vdd)[length(v(vdd))-1]
let start_ramp_us = 1e6*max(settled_time-vdd_time, 0)
let vrb_ramp_mv = 1000*vrb_ramp
print start_ramp_us vrb_ramp_mv

let start_us = max(start_ramp_us, $enable_time)
print start_us
.endc
.end
