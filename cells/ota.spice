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
* Every PMOS on pbias hangs from vdd_bias. Off, this header leaks about 5 nA at
* ff_hot, where the 80 um of PMOS under it would leak 45 nA straight from VDD.
XMHD vdd_bias enb VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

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

* BIAS GOOD
* BIASOK = ENI and not start: start falls once MSN carries a reference unit
XMBG1 BIASOK start bgp VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBG2 bgp enb VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBG3 BIASOK start VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMBG4 BIASOK enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
* under VG and mirror leak 18 nA each at ff_hot. Its 1 mV drop is common to all.
XMNS nsource ENI VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT STAGE
* MN5-MN8 cascoded because a lone lv NMOS has an Early voltage of 1-3 V at 0.2 V
XMN5 foot_ref load_ref nsource VSS sg13_lv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN6 mirror cascode foot_ref VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN7 foot_fb load_fb nsource VSS sg13_lv_nmos w=4u l=10u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN8 VG cascode foot_fb VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MP3, MP4: no cascode, so VG reaches VDD - 0.2 V at ff_hot; L = 6 um sets
* most of the output resistance, W = 8 um keeps the mirror pole near 3 MHz
XMP3 mirror mirror VDD VDD sg13_lv_pmos w=8u l=6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMP4 VG mirror VDD VDD sg13_lv_pmos w=8u l=6u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* CASCODE BIAS
* MNB2 in triode under MNB1 puts the cascode feet about 0.2 V above VSS
XMPB cascode pbias vdd_bias VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMNB1 cascode cascode cascode_foot VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB2 cascode_foot cascode VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* COMPENSATION
* Rz 160 kOhm (615 squares) for gm*Rz = 5.5, Cc 20 pF for the zero at 50 kHz. The zero sets the
* slow closed-loop pole, so at 25 kHz the tail after wake-up outlasted the 8 us budget.
* CVG is 0.45 pF, not more, to keep the pole at VG near 1.8 MHz.
* Cc and CVG go to VDD, MPP's source.
XRZ VG zero VSS rppd w=1u l=615u
XCC zero VDD cap_cmim w=115.5u l=115.5u
XCVG VG VDD cap_cmim w=17.32u l=17.32u

* WAKE-UP PRESET
* MR is a quarter of MPP (two 2 um fingers, L = 0.13 um), diode-connected on zero.
* MS sinks 16 reference units, 18 uA at tt, so zero is held at the level of
* MPP at about 70 uA, midway in VG between no load and 100 uA, which halves the
* largest integrator error that the loop must work off after RUN (0.65 V against
* 0.73 V and 0.57 V in regulation at tt). VG follows through MHG1-2. In power-down VG and zero
* sit at VDD with Cc empty, and at wake-up MS pulls them down in 1-2 us, so VG
* never dips below the preset.
XMRH preset_top holdb VDD VDD sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMR zero zero preset_top VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMS zero sink_gate sink_source VSS sg13_lv_nmos w=16u l=4u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
* MS is switched at its gate as well as its source. Switched at its source
* alone, it couples the release edge into nbias and kicks VG by several mV.
XMSG1 sink_gate hold nbias VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSG2 sink_gate holdb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSS sink_source hold VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* hold switch on VG: 1 um, for about 1 mV of injection at the release
XMHG1 VG hold zero VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMHG2 VG holdb zero VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN
* VG to VDD turns MPP off, and zero follows through Rz
XMPD VG ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRE LOADS
XCW1 VG VSS cparasitic c=10f
XCW2 zero VSS cparasitic c=20f
XCW3 VFB VSS cparasitic c=5f
.ends ota
