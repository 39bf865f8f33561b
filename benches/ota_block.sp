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
* drain held 0.3 V below VDD, as at the transfer start
XMPP drv vg vdd vdd sg13_lv_pmos w=40u l=0.2u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
Vpass drv drv_node 0
Vdrv drv_source 0 {vdd-vdrop}
Rdrv drv_source drv_node 1k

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

* VG PROBE
Iprobe 0 vg DC 0 AC 0

.control
set noaskquit

* WAKE-UP, RUN AND POWER-DOWN
tran 2n 17u
meas tran biasok_at when v(biasok)=0.5*vdd rise=1
meas tran ctl_hold find v(xdut.ctl) at=5.99u
meas tran ctl_high max v(xdut.ctl) from=6u to=6.05u
meas tran ctl_low min v(xdut.ctl) from=6u to=6.05u
meas tran ipass_held avg i(vpass) from=5u to=5.99u
meas tran idd_held avg i(vsense) from=5u to=5.99u
meas tran idd_pd avg i(vsense) from=16u to=17u
let biasok_us = 1e6*(biasok_at-1u)
let kick_mv = 1000*max(ctl_high-ctl_hold, ctl_hold-ctl_low)
let ipass_hold_ua = 1e6*ipass_held
let idd_hold_ua = 1e6*idd_held
let idd_pd_ua = 1e6*idd_pd
print biasok_us kick_mv ipass_hold_ua idd_hold_ua idd_pd_ua

* preset settling: last time ctl is more than 10 mV from its held level
let far = abs(v(xdut.ctl)-ctl_hold) gt 0.01
let hold_window = (time gt 1u) and (time lt 6u)
let preset_us = 1e6*(vecmax(time*far*hold_window)-1u)
print preset_us
set vhold = $&ctl_hold

* TRANSFER CURVE
* Offset and gain are taken where ctl equals its preset level. The pass transconductance K*Gm is the
* slope of the pass current against ctl, read at 8 uA and 115 uA of pass current (no load and 100 uA).
dc Vfb 0.29 0.31 10u
let gain = abs(deriv(v(xdut.ctl)))
let kgm = abs(deriv(i(vpass))/deriv(v(xdut.ctl)))
meas dc vfb_balance find v(fb) when v(xdut.ctl)=$vhold
meas dc gain_balance find gain when v(xdut.ctl)=$vhold
meas dc kgm_low find kgm when i(vpass)=8u
meas dc kgm_high find kgm when i(vpass)=115u
meas dc vfb_noload find v(fb) when i(vpass)=8u
let offset_mv = 1000*(vfb_balance-0.3)
let dc_gain_db = 20*log10(gain_balance)
let kgm_low_ms = 1000*kgm_low
let kgm_high_ms = 1000*kgm_high
print offset_mv dc_gain_db kgm_low_ms kgm_high_ms
set vnoload = $&vfb_noload

* PROPORTIONAL GAIN, VFB THROUGH ITS 100 KOHM
* Well above the PI zero ctl/VFB is gm*Rz
alter @vfb[acmag]=1
ac dec 20 1k 10meg
let h_mag = abs(v(xdut.ctl)/v(fb_source))
meas ac gm_rz find h_mag at=2meg
print gm_rz

* POLE AT VG AT NO LOAD, LOOKING INTO VG WITH THE LOOP OPEN
alter @vfb[acmag]=0
alter vfb dc=$vnoload
alter @iprobe[acmag]=1
ac dec 50 10k 100meg
let zmag = abs(v(vg))
meas ac z_mid find zmag at=20k
let zcorner = z_mid/sqrt(2)
meas ac vg_pole when zmag=zcorner fall=last
let vg_pole_mhz = vg_pole/1e6
print vg_pole_mhz
.endc
.end
