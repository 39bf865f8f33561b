model ota_ac: transfer from VFB to ctl at the balance point, OTA into the pump's MPP with its drain near VSS
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param vout=1.8 vref=0.3

* SUPPLY
Vdd vdd 0 {vdd}
Vota vdd vdd_ota 0
Vpass vdd vdd_pump 0
Vout outs 0 {vout}
Rout outs out 1

* OTA
Vfb fbs 0 DC $VFB_BALANCE AC 1
Rfb fbs fb 100k
Vrefs refss 0 {vref}
Rrefs refss refs 10k
Veni enis 0 {vdd}
Reni enis eni 1k
Rrun enis run 1k
Xota refs fb vg eni run vdd_ota 0 biasok ota

* PUMP, STATIC
* M3 and M4 on and M1 and M2 off, so MPP conducts from VDD into VSS and i(vpass) is its current
Vlow lows 0 0
Rg1 lows g1 1k
Rp2b lows p2b 1k
Renb lows enb 1k
Rp1 enis p1 1k
Rg2 outs g2 1k
Xps vdd_pump 0 out vg g1 g2 p1 p2b enb pump_switches

.control
ac dec 20 0.01 100meg
let gain = mag(v(xota.ctl))
wrdata ota_ac.txt gain
.endc
.end
