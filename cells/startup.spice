* Enable filter, power-on reset, power-down discharge, VOUT precharge and soft-start
.subckt startup EN VREF VOUT VFB SRUN BIASOK VDD VSS ENI ENB POR VREFS RUN

* EN INPUT
XIA1N ENX EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIA1P ENX EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* EN FILTER
* 200 kOhm and 0.5 pF, tau = 100 ns: a 50 ns low pulse reaches 0.39 VDD, short of the Schmitt's upper trip
XRF ENX FLT VSS rppd w=0.5u l=385u
XCF FLT VSS cap_cmim w=18.3u l=18.3u
* Schmitt trigger, trips near 0.35 and 0.65 of VDD
XSP1 SPM FLT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP2 SO FLT SPM VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSP3 SPM SO VSS VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN1 SNM FLT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN2 SO FLT SNM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSN3 SNM SO VDD VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* ENI and ENB to every block
XIB1N ENB SO VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIB1P ENB SO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIB2N ENI ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIB2P ENI ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* POWER-ON RESET
* Runs only while ENI is high, from the switched rail PRV. Trips where 0.6 VDD passes the NMOS threshold:
* about 0.67 V at tt, 0.92 V at ss -40 C, 0.5 V at ff 125 C, so that the flops are reset at a supply
* where they work, also when VDD ramps slowly with EN high.
XPE PRV ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 240 k over 360 k, 2 uA at 1.2 V
XRP1 PRV PDIV VSS rppd w=0.5u l=461u
XRP2 PDIV VSS VSS rppd w=0.5u l=692u
XPDN PDET PDIV VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak pull-up, under 1 uA. It hangs from VDD: switched on with PRV, its channel charge was drawn out
* of PDET and pulled it to -0.3 V. In power-down it holds PDET at VDD, so PGOOD is low.
XPDP PDET VSS VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPG1N PGOOD PDET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPG1P PGOOD PDET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VOUT LOST
* VLD rises when VOUT is more than about an hv threshold below VDD: the pump has lost its output
* (power-down, VDD still ramping, or an overload), and G1, which is stacked on VOUT, can no longer turn
* M1 on. The reset below then restarts the wake-up: RUN falls, VOUT is precharged to VDD and the OTA
* returns to its presets, and RUN rises again 8 pump periods after VOUT is back.
* With VOUT above VDD, as in regulation, MVD is off and the detector draws nothing.
* MVD: hv, since its gate sits at VOUT and its drain may be at VSS, 1.8 V apart; 4 um so that it
* beats MVS by far once VOUT is lost, also at ss -40 C. It hangs from PRV, so that it draws nothing
* in power-down while MVC holds VLD low.
XMVD VLD VOUT PRV VDD sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* MVS: about 3 uA at tt while VLD is high, none in regulation (VLD then sits at VSS). Its gate is on
* VDD: gated by ENI, its 3 um2 of gate coupled the enable edge into VLD and set the precharge latch.
XMVS VLD VDD VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MVC holds VLD at VSS in power-down, so that VLD reads true from the first instant after ENI rises:
* left floating, VLD was pulled to -0.84 V through MVD's gate as VOUT was discharged
XMVC VLD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XVL1N VLOWB VLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XVL1P VLOWB VLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POR = not (supply good and VOUT not lost). PGOOD is low whenever ENI is, since PRV is then off, so
* POR follows the filtered enable without taking ENI itself. PGOOD sits at the foot of the stack:
* VLOWB falls first at a wake-up, and with VLOWB at the foot PRA was left floating at VSS and kicked
* 0.2 V below it.
XPR1N POR VLOWB PRA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR2N PRA PGOOD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR1P POR VLOWB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR2P POR PGOOD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* RUN
* The loop is released once the pump clock has run 8 periods (SRUN) and the OTA's bias is good. SRUN,
* which falls first in a power-down, is at the foot of the stack.
XRN1N RUNN BIASOK RNA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN2N RNA SRUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN1P RUNN SRUN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRN2P RUNN BIASOK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRNIN RUN RUNN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRNIP RUN RUNN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* HOLD UNTIL THE PUMP CLOCK RUNS
* HOLD = ENI and not RUN: VOUT precharged, VREFS held at VFB. RUN is on top of the PMOS stack: with ENB
* on top, HLA floated between two off devices once ENB rose and was kicked above VDD.
XHL1N HOLD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHL2N HOLD RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHL1P HLA RUN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XHL2P HOLD ENB HLA VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PRECHARGE LATCH
* PRE is set once VOUT is found lost (VLD) and cleared by RUN or power-down, reset first. The precharge
* therefore runs only from a VOUT below VDD: after a short power-down VOUT is still above VDD, VLD stays
* low, and the precharge stays off while the shaper restarts. A ratioed latch, set and cleared by single
* NMOS, so that it has no stack whose inner node could float.
XLI1N PREN PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLI1P PREN PRE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLI2N PRE PREN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLI2P PRE PREN VDD VDD sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* set and reset, each with about ten times the current of the weak PMOS that it overrides
XLS PREN VLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLR1 PRE RUN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLR2 PRE ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VOUT PRECHARGE
* MPC: 2 mA at ss -40 C with VOUT at VSS, so that 300 pF reaches VDD within 0.3 us against the
* 100 uA load, and the G1 bootstrap starts from a full VDD swing. It is lv: its gate is pulled to VSS
* only while PRE holds VOUT below VDD, and otherwise follows the higher of VDD and VOUT within an lv
* threshold, so that no two of its terminals are ever more than 1.32 V apart.
XMPC VOUT PCG VDD PNW sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* well at the higher of VDD and VOUT, since VOUT starts below VDD and ends above it. lv, so that the
* well follows a falling VOUT to within an lv threshold. XMW3 ties it to VDD while MPC conducts: left to
* the two switches it floated above VDD once VOUT came near VDD.
XMW1 PNW VOUT VDD PNW sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW2 PNW VDD VOUT PNW sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW3 PNW PCG VDD PNW sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* MPC GATE
* Pulled to VSS while PRE. Pulled to VOUT through XPCR1-2 while the macro runs without a precharge, so
* that the gate charge at the end of the precharge comes from VOUT: taken from the well, it collapsed
* the well to 0.6 V.
XPCN PCG PRE VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCR1 PCR ENB VOUT PNW sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPCR2 PCG PRE PCR PNW sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* In power-down PCG follows VOUT down through XPCT while VOUT is above VDD, and is pulled to VDD
* through XPCE and XPCV once VOUT is below it, with the whole supply as overdrive at ss -40 C.
XPCT PCG VDD VOUT PNW sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPCE PCY ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPCV PCG VOUT PCY PNW sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN DISCHARGE
* about 4 kOhm: 300 pF from 1.8 V in a few us
XMDV VOUT ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDR VREFS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BLEEDER
* 360 kOhm, 5 uA at 1.8 V: keeps the pass device out of deep subthreshold at no load
XRB1 VOUT RBM VSS rppd w=0.5u l=346u
XRB2 RBM VSS VSS rppd w=0.5u l=346u

* SOFT-START
* VREF isolated in power-down, so that the reference pin is not loaded then
XMSR VREF ENI VRS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 100 kOhm and 5 pF, tau = 0.5 us: from VOUT/6 to within 2 % in 1.4 us of the wake-up's 6 us
XRS VRS VREFS VSS rppd w=0.5u l=192u
XCS VREFS VSS cap_cmim w=57.7u l=57.7u
* VREFS follows VFB during HOLD, so that the loop starts with no error
XMSF VFB HOLD VREFS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XWE ENI VSS cparasitic c=40f
XWB ENB VSS cparasitic c=40f
XWR VREFS VSS cparasitic c=10f
XWN RUN VSS cparasitic c=30f
* n-well of MPC and its switches
XWW PNW VSS cparasitic c=30f
.ends startup
