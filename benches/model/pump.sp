model pump: gate driver and pump switches on a fixed 16 MHz PCLK into a held VOUT, biased by a copy of the OTA's diode
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vout=1.8 idiode=2.75u period=62.5n

* SUPPLY AND OUTPUT
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vpump vdd vdd_pump 0
Vout outs 0 {vout}
Rout outs out 0.5
Vdeliver out vout_pump 0
Vdriver out vout_driver 0

* CLOCK AND ENABLES
Vclk pclks 0 pulse(0 {vdd} 0 200p 200p {period/2-200p} {period})
Rclk pclks pclk 50
Veni enis 0 {vdd}
Reni enis eni 1k
Rrun enis run 1k
Venb enbs 0 0
Renb enbs enb 1k

* PASS BIAS
* One finger of MPP as the diode, with the OTA's capacitor on VG
Xdiode vg vg vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibias vg 0 {idiode}
Xcvg vg vdd cap_cmim w=16u l=16u

* BLOCKS
Xgd pclk eni run vout_driver vdd 0 p1 p2b g1 g2 gate_driver
Xps vdd_pump 0 vout_pump vg g1 g2 p1 p2b enb pump_switches

.save v(pclk) v(vdd) v(vg) v(out) v(g1) v(g2) v(p1) v(p2b) v(xps.ct) v(xps.cb) v(xps.vdrv)
.save i(vdeliver) i(vdriver) i(vpump)

.control
* DIODE
dc Ibias 2.5u 3u 0.1u
wrdata pump_diode.txt v(vg) v(vdd)

* 24 pump periods, the last four measured
tran 20p 1.5u 0 50p
wrdata pump_tran.txt v(pclk) v(vdd) v(vg) v(out) v(g1) v(g2) v(p1) v(p2b) v(xps.ct) v(xps.cb) v(xps.vdrv) i(vdeliver) i(vdriver) i(vpump)
.endc
.end
