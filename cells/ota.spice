.subckt ota VREFS VFB VG ENI RUN VDD VSS BIASOK

* CONTROL LOGIC
* hold = ENI and not RUN. The PMOS are 0.3 um long because a minimum-length lv
* PMOS leaks about 15 nA/um at ff_hot, six times as much.
XMLE1 enb ENI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLE2 enb ENI VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLR1 runb RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLR2 runb RUN VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLH1 holdb ENI hold_stack VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLH2 hold_stack runb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLH3 holdb ENI VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLH4 holdb runb VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLH5 hold holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLH6 hold holdb VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS HEADER
* Every PMOS on pbias hangs from vdd_bias. 16 um for under 10 mV of drop at the 12 uA that it
* carries during the preset. In power-down vdd_bias is held at VDD (see POWER-DOWN).
XMHD vdd_bias enb VDD VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* REFERENCE
* PMOS beta multiplier, K = 4, in weak inversion like the input pair, so that
* gm of the pair follows ln(K)/RB and gm*Rz is a ratio of two rppd resistors
* MP1: W/L = 10 puts 1.1 uA in weak inversion
XMP1 pbias pbias vdd_bias VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* MP2: four MP1 units in their own n-well (bulk on the source)
XMP2 nbias pbias degen degen sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* RB: 205 squares, 53 kOhm, sets 1.1 uA at tt
XRB vdd_bias degen VSS rppd w=1u l=205u
* MN1, MN2: L = 4 um against the 0.4 V drain difference
XMN1 pbias nbias VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN2 nbias nbias VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* START-UP
* With the reference off, start is pulled up by MSP (0.3 uA at tt, 20 um long)
* and MSU pulls current from pbias into nbias. Once running, MSN sinks
* one reference unit and holds start near VSS, so MSU is off.
XMSU pbias start nbias VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MSP: one 20 um device, not a stack of two: the stack's middle node floated, and the channel charge
* that it gave up at the enable edge pumped it to -2.5 V, 3.7 V across an lv device
XMSP start enb VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMSN start nbias VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSD start enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* BIAS CLAMPS IN POWER-DOWN
* the loads are clamped too, since a long lv NMOS at zero VGS leaks about 40 nA/um at ff_hot
XMCP pbias ENI vdd_bias VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCN nbias enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCC cascode enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCL1 load_fb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMCL2 load_ref enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* INPUT STAGE
* tail: two MP1 units, 2.2 uA
XMT tail pbias vdd_bias VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* pair: W/L = 40 for gm/I near 30 in weak inversion, 40 um2 each for 0.5 mV of
* the offset sigma, and 0.14 pF on VFB against the divider's 100 kOhm
* The n-well is on VDD, because the body effect keeps the tail out of the
* loads' way at ff_hot, where VSG is only 0.35 V at 0.3 V common mode.
XMI1 load_fb VFB tail VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMI2 load_ref VREFS tail VDD sg13_lv_pmos w=40u l=1u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* loads and their mirrors: L = 10 um keeps gm/I near 12, so each NMOS mirror
* adds about 0.4 mV of offset sigma, with the load poles still near 6 MHz
XMN3 load_fb load_fb nsource VSS sg13_lv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN4 load_ref load_ref nsource VSS sg13_lv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* MNS opens every NMOS mirror stack in power-down. Without it the two stacks
* under ctl and mirror leak 18 nA each at ff_hot. Its 1 mV drop is common to all.
XMNS nsource ENI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT STAGE
* ctl falls as VFB rises: the VFB side feeds the PMOS mirror, the VREFS side sinks from ctl
* MN5-MN8 cascoded because a lone lv NMOS has an Early voltage of 1-3 V at 0.2 V
XMN5 foot_mirror load_fb nsource VSS sg13_lv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN6 mirror cascode foot_mirror VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN7 foot_out load_ref nsource VSS sg13_lv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN8 ctl cascode foot_out VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MP3, MP4: L = 6 um sets most of the output resistance, W = 8 um keeps the mirror pole near 3 MHz
XMP3 mirror mirror VDD VDD sg13_lv_pmos w=8u l=6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4 ctl mirror VDD VDD sg13_lv_pmos w=8u l=6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* CASCODE BIAS
* MNB2 in triode under MNB1 puts the cascode feet about 0.2 V above VSS
XMPB cascode pbias vdd_bias VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMNB1 cascode cascode cascode_foot VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB2 cascode_foot cascode VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COMPENSATION
* The integrator is gm into Rz and Cc, so the loop's proportional gain gm*Rz is a ratio of Rz and RB.
* Rz 195 kOhm (750 squares) for a crossover of 350 to 700 kHz, Cc 7.4 pF for the PI zero near 110 kHz.
XRZ ctl zero VSS rppd w=1u l=750u
XCC zero VSS cap_cmim w=70u l=70u

* ANTI-WINDUP CLAMP
* MAW keeps zero from winding far above its running level while the pump lacks headroom (VDD
* ramped slowly with EN high). aw_ref copies MG and RS at a quarter scale, fed two reference units
* and a quarter of MPS: 0.31 V above the running zero at ff_hot, 32 mV at ss_cold at full load.
* MAW is an eighth of MAD, so that its leak into zero at ss_cold, about 20 nA, costs 9 mV on VOUT.
XMAC aw_ref pbias vdd_bias VDD sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMAS aw_ref pbias vdd_bias VDD sg13_lv_pmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMAG aw_ref aw_ref aw_source VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRAS aw_source VSS VSS rppd w=1u l=360u
* MAD and MAW each in its own n-well on its source, for the headroom under aw_ref at ss_cold.
* Both 2 um long, so that MAW's drain at VSS changes its current little against MAD's diode.
XMAD aw_gate aw_gate aw_ref aw_ref sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MAN: half a reference unit, like MSE3; aw_gate stays 0.12 V above VSS at ss_cold
XMAN aw_gate nbias VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMAW VSS aw_gate zero zero sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* TRANSCONDUCTOR
* MG sinks the diode's current from VG. RS (23 kOhm, 90 squares) times MG's body factor is about
* twice MG's own 1/gm at no load, so the pass transconductance K*Gm stays within 0.60 to 0.78 mS
* from no load to 100 uA at every corner (ota_block).
* W/L = 4 keeps ctl above 0.35 V, where the output cascode still has headroom at ff_hot.
XMG VG ctl gsource VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRS gsource gfoot VSS rppd w=1u l=90u
* MGS: a leaking MG would draw from VDD through the diode in power-down
XMGS gfoot ENI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* CS bypasses RS above about 1 MHz, a lead of 10 to 15 degrees at the crossover
XCS gsource VSS cap_cmim w=65u l=65u
* standing current, about 2 uA, that bypasses the diode so that MG never runs dry at no load
XMPS VG pbias vdd_bias VDD sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* PASS DEVICE REFERENCE
* one finger of MPP, which has 40: the pass current is 40 times the diode's
XMD VG VG VDD VDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.38 pF against MPP's gate-drain charge at each transfer start; the pole at VG is 1.6 to
* 2.3 MHz at no load, where the diode carries about 0.2 uA (ota_block)
XCVG VG VDD cap_cmim w=16u l=16u

* WAKE-UP PRESET
* During hold, MGR, a copy of MG and RS, is fed about 4 uA and holds zero and ctl at the level of
* MPP near 70 uA at tt (36 uA at ss_cold, 121 uA at ff_hot), midway between no load and 100 uA.
* MPB2 adds current until the flag is set, so that Cc is charged within 1 us of ENI at ss_cold; it
* is fed from VDD through its own switch, because its release moved vdd_bias and the reference.
* Both sources are switched at their gates: switched at the source, the release pulled pbias
* down by 12 mV and ctl by 41 mV.
XMPR preset preset_gate vdd_bias VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMRG1 preset_gate hold pbias VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRG2 preset_gate holdb pbias VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRG3 preset_gate hold vdd_bias VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBH boost_top boostb VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMPB2 preset boost_gate boost_top VDD sg13_lv_pmos w=48u l=0.2u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
XMBG1 boost_gate boost pbias VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBG2 boost_gate boostb pbias VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBG3 boost_gate boost VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* boost = hold and not BIASOK
XBS1N boostb hold boost_stack VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBS2N boost_stack okb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBS1P boostb hold VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBS2P boostb okb VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBS3N boost boostb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBS3P boost boostb VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMGR preset preset rsource VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRSR rsource VSS VSS rppd w=1u l=90u
* hold switches: the one on ctl is small, for a few mV of injection at the release
XMHZ1 zero hold preset VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHZ2 zero holdb preset VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHC1 ctl hold preset VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMHC2 ctl holdb preset VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BIAS GOOD
* BIASOK is set once start has fallen and the diode carries more than half a reference unit,
* which needs the reference running and ctl near its preset, and is held until ENI falls.
* The sense device is powered only during hold: gated by BIASOK, it fought the latch and held
* BIASOK at mid-rail at ss_cold.
XMSE1 sense_top holdb VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSE2 sense VG sense_top VDD sg13_lv_pmos w=1u l=0.2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half a reference unit
XMSE3 sense nbias VSS VSS sg13_lv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSE4 sense enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBI1N senseb sense VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBI1P senseb sense VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* set = not (senseb or start)
XBN1N set senseb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBN2N set start VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XBN1P set_stack senseb VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBN2P set start set_stack VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* latch: okb = not (ENI and (set or BIASOK))
XBA1N okb ENI ok_stack VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBA2N ok_stack set VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBA3N ok_stack BIASOK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBA1P okb ENI VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBA2P ok_latch set VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBA3P okb BIASOK ok_latch VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBO1N BIASOK okb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBO1P BIASOK okb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN
* VG to VDD turns MPP off; ctl to VSS turns MG off, and zero follows through Rz
XMPD VG ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCD ctl enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMAP aw_gate enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* vdd_bias and the sense supply are held at VDD. With vdd_bias left floating behind the header,
* the operating point of the whole macro did not converge at ss_cold. Held, the PMOS under the
* header leak about 60 nA more at ff_hot (0.32 uA for the OTA in ota_block).
XMBP vdd_bias ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSEP sense_top ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ota
