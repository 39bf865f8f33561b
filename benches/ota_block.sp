ota block, open loop into the pass device
.include cells/ota.spice

.param vref=0.3 vdrop=0.3 tedge=1n
.param ton=1u trun=6u toff=13u

* SUPPLY
Vdd vdd 0 {vdd}
Vsense vdd vdd_ota 0

* DEVICE UNDER TEST
Xdut refs fb vg eni run vdd_ota 0 biasok ota

* PASS DEVICE LOAD
* drain held 0.3 V below VDD, as in the transfer half
XMPP drv vg vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Vdrv drv_source 0 {vdd-vdrop}
Rdrv drv_source drv 1k

* INPUTS
Vfb fb_source 0 DC {vref} AC 0
Rfb fb_source fb 100k
Vref ref_source 0 {vref}
Rref ref_source refs 10k

* ENABLE AND RUN
* DC values give the running state for op, dc and ac
Veni eni_source 0 DC {vdd} PWL(0 0 {ton} 0 {ton+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
Reni eni_source eni 1k
Vrun run_source 0 DC {vdd} PWL(0 0 {trun} 0 {trun+tedge} {vdd} {toff} {vdd} {toff+tedge} 0)
Rrun run_source run 1k

* TEST FIXTURES
* Rforce is opened (1 TOhm) or closed (1 mOhm) by alter; closed, Vforce holds VG
* for the short-circuit transconductance and the output resistance
Vforce force 0 {vref}
Rforce force vg 1e12
Iprobe 0 vg DC 0 AC 0

.control
set noaskquit

* WAKE-UP, RUN AND POWER-DOWN
tran 2n 17u
meas tran vpre_v avg v(vg) from=5.8u to=5.99u
meas tran vg_hold find v(vg) at=5.99u
meas tran vg_high max v(vg) from=6u to=6.5u
meas tran vg_low min v(vg) from=6u to=6.5u
meas tran idd_held avg i(vsense) from=5u to=5.99u
meas tran idd_avg avg i(vsense) from=11u to=13u
meas tran idd_pd avg i(vsense) from=16u to=17u
let kick_mv = 1000*max(vg_high-vg_hold, vg_hold-vg_low)
let idd_hold_ua = 1e6*idd_held
let idd_ua = 1e6*idd_avg
let idd_pd_ua = 1e6*idd_pd
print kick_mv idd_hold_ua idd_ua idd_pd_ua

* preset settling: last time VG is more than 10 mV from its held level
let far = abs(v(vg)-vpre_v) gt 0.01
let hold_window = (time gt 1u) and (time lt 6u)
let preset_us = 1e6*(vecmax(time*far*hold_window)-1u)
print preset_us
set vpre = $&vpre_v

* TRANSFER CURVE
* Offset and gain are taken where VG equals the preset level (MPP at about
* 35 uA). vg_min_v and vg_max_v are VG with the input 1 mV either side of that
* balance, which is 6 mV at VOUT.
dc Vfb 0.28 0.32 20u
let gain = deriv(v(vg))
meas dc vfb_balance find v(fb) when v(vg)=$vpre
meas dc gain_balance find gain when v(vg)=$vpre
let offset_mv = 1000*(vfb_balance-0.3)
let dc_gain_db = 20*log10(gain_balance)
let vfb_low = vfb_balance-1m
let vfb_high = vfb_balance+1m
meas dc vg_min_v find v(vg) at=vfb_low
meas dc vg_max_v find v(vg) at=vfb_high
print offset_mv dc_gain_db
set vbalance = $&vfb_balance
let sweep_low = vfb_balance-1m
let sweep_high = vfb_balance+1m
set vsweep_low = $&sweep_low
set vsweep_high = $&sweep_high

* TRANSCONDUCTANCE AND OUTPUT RESISTANCE, VG HELD AT THE PRESET LEVEL
alter rforce r=1m
alter vforce dc=$vpre
alter vfb dc=$vbalance
dc Vfb $vsweep_low $vsweep_high 10u
let gm_curve = deriv(i(vforce))
meas dc gm_s find gm_curve at=$vbalance
let gm_us = 1e6*abs(gm_s)
print gm_us
dc Vforce 0.2 1.2 2m
let gout_curve = deriv(i(vforce))
meas dc gout find gout_curve at=$vpre
let rout_mohm = 1e-6/abs(gout)
print rout_mohm

* PHASE LAG OF GM AT 500 KHZ, VFB THROUGH ITS 100 KOHM
alter @vfb[acmag]=1
ac dec 20 1k 10meg
let gm_phase = 180/pi*cph(-i(vforce)/v(fb_source))
meas ac phase_low find gm_phase at=1k
meas ac phase_500k find gm_phase at=500k
let gm_lag_deg = phase_low-phase_500k
print gm_lag_deg

* POLE AT VG, LOOKING INTO VG WITH THE LOOP OPEN
alter rforce r=1e12
alter @vfb[acmag]=0
alter @iprobe[acmag]=1
ac dec 50 10k 100meg
let zmag = abs(v(vg))
meas ac z_mid find zmag at=200k
let zcorner = z_mid/sqrt(2)
meas ac vg_pole when zmag=zcorner fall=last
let vg_pole_mhz = vg_pole/1e6
print vg_pole_mhz
.endc
.end
