pump_switches alone, 16 MHz phases from a driver model, VOUT held at 1.8 V
.include cells/pump_switches.spice
.param vout=1.8 ipass=115u period=62.5n edge=1n gap=1n

* SUPPLY AND OUTPUT
Vdd vdds 0 {vdd}
Rdd vdds vdd 0.5
Vout vouts 0 {vout}
Rout vouts vout 10
Cout vout 0 300p

* PHASES
* Charge half, then transfer half. Each switch of one half is off before any of the next turns on.
.param half={period/2} width={period/2-3*edge}
Vg1 g1s 0 pulse({vdd} {vdd+vout} {edge+gap} {edge} {edge} {width} {period})
Rg1 g1s g1 200
Vp1 p1s 0 pulse(0 {vdd} {edge+gap} {edge} {edge} {width} {period})
Rp1 p1s p1 200
Vg2 g2s 0 pulse({vout} 0 {half+edge+gap} {edge} {edge} {width} {period})
Rg2 g2s g2 200
Vp2b p2bs 0 pulse({vdd} 0 {half+edge+gap} {edge} {edge} {width} {period})
Rp2b p2bs p2b 200
Venb enbs 0 0
Renb enbs enb 1k

* PASS BIAS
* The OTA's diode at a fortieth of the pass current
Xdiode vg vg vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibias vg 0 {ipass/40}
Cvg vg vdd 0.45p

* DEVICE UNDER TEST
Xdut vdd 0 vout vg g1 g2 p1 p2b enb pump_switches

.save v(vdd) v(vout) v(vg) v(xdut.ct) v(xdut.cb) v(xdut.vdrv) i(vout)

.control
set noaskquit
tran 50p 750n 0 200p

* CT against VDD just before G1 falls, in the last two periods
meas tran ct_a find v(xdut.ct) at=656.2n
meas tran vdd_a find v(vdd) at=656.2n
meas tran ct_b find v(xdut.ct) at=718.7n
meas tran vdd_b find v(vdd) at=718.7n
let ct_shortfall_mv = 1000*max(vdd_a-ct_a, vdd_b-ct_b)
meas tran iout_avg avg i(vout) from=625n to=750n
let iout_ua = 1e6*iout_avg
meas tran vdrv_min_v min v(xdut.vdrv) from=625n to=750n
print ct_shortfall_mv iout_ua vdrv_min_v
.endc
.end
