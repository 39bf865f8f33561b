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
* 240 k over 360 k, 2 uA at 1.2 V. The foot's 100 k also gives VD6 = VDD/6 to the lost-output comparator.
XRP1 PRV PDIV VSS rppd w=0.5u l=461u
XRP2 PDIV VD6 VSS rppd w=0.5u l=500u
XRP3 VD6 VSS VSS rppd w=0.5u l=192u
XPDN PDET PDIV VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* weak pull-up, under 1 uA. It hangs from VDD: switched on with PRV, its channel charge was drawn out
* of PDET and pulled it to -0.3 V. In power-down it holds PDET at VDD, so PGOOD is low.
XPDP PDET VSS VDD VDD sg13_lv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPG1N PGOOD PDET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPG1P PGOOD PDET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VOUT LOST
* Two comparators restart the wake-up through the power-on reset whenever VOUT is lost with EN high:
* below VDD (the pump can no longer bootstrap G1, so VOUT must be precharged first) and well below its
* target (the loop has lost control). Each is a PMOS pair in weak inversion whose width ratio sets its
* trip, n UT ln(ratio) at VFB, then a common-source NMOS with a current-source load for a full swing.
* The tails and loads are long PMOS from VDD with their gates at VSS, each followed by a small switch
* on ENB, so that neither draws anything in power-down, and in regulation both second stages are
* off: 0.14 uA a tail at tt. The long channels never switch: gated by ENB themselves, their channel
* charge kicked LOK and TOK to 1.68 V as EN fell, and switched on their source side, to -0.46 V as
* EN rose. The restart removes the cause
* of each trip (VOUT precharged, or VREFS taken to VFB in HOLD), which stands in for hysteresis.

* BELOW VDD
* VB6 against VD6, ratio 2: lost below VDD less 0.12 V (ss -40 C) to 0.16 V (ff 125 C) at VOUT. VB6,
* not VFB, since in HOLD VFB is tied to VREFS and lags VOUT by 0.5 us: it held the precharge latch 1 us
* longer than the precharge needed.
* XLT, XTT, XLL, XTL: 0.15 by 40 um, 0.14 uA at tt with the whole supply across, so that the tails
* draw 0.28 uA in regulation and the loads only while an output is lost. XLA and XLB, 2 um and 4 um
* by 1 um, stay in weak inversion at that current, where the width ratio sets the trip. The mirrors
* are 2 um long for matching. The second stages, 1 um by 0.5 um, sink several times the load's
* current once their gate passes its threshold.
XLT LTP VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLE LCS ENB LTP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* tail and mirror held at VSS in power-down: left to leakage, they stopped the operating point of
* mismatch samples at ss -40 C and a loop run at ff 125 C
XLP LCS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLA LCO VB6 LCS LCS sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLB LCD VD6 LCS LCS sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLQ LCD ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLM LCD LCD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLN LCO LCD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLZ LCO ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XLG LOK LCO VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLL LLP VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XLF LOK ENB LLP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* LOK high in power-down: VOUT reads as not lost, so that the precharge latch is never set against ENB
XLU LOK ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XVD1N VLD LOK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XVD1P VLD LOK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XVL1N VLOWB VLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XVL1P VLOWB VLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* BELOW TARGET
* VFB against VREFD, VREFS delayed by 300 k and 1 pF (0.3 us), about as long as VFB takes to follow
* VREFS in the loop. Against VREFS itself VFB lagged by up to 58 mV at ss -40 C in the soft start.
* Ratio 8: lost 54 mV (ss -40 C) to 89 mV (ff 125 C) below VREFD, 0.32 to 0.53 V at VOUT. In HOLD
* VREFS follows VFB, so TOK is true again.
XRD VREFS VREFD VSS rppd w=0.5u l=577u
XCD VREFD VSS cap_cmim w=25.8u l=25.8u
XTT TTP VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTE TCS ENB TTP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTP TCS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTA TCO VFB TCS TCS sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTB TCD VREFD TCS TCS sg13_lv_pmos w=16u l=1u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XTQ TCD ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTM TCD TCD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTN TCO TCD VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTZ TCO ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTG TOK TCO VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTL TLP VSS VDD VDD sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XTF TOK ENB TLP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XTD TOK ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* POR = not (supply good, VOUT not below VDD and not below target). PGOOD is low whenever ENI is,
* since PRV is then off, so POR follows the filtered enable without taking ENI itself. PGOOD sits at
* the foot of the stack: VLOWB falls first at a wake-up, and with VLOWB at the foot PRA was left
* floating at VSS and kicked 0.2 V below it.
XPR1N POR VLOWB PRA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR3N PRA TOK PRB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR2N PRB PGOOD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR1P POR VLOWB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR2P POR PGOOD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPR3P POR TOK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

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
* PRE is set once VOUT is found below VDD (VLD) and cleared by RUN or power-down, reset first. The precharge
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
* MPC held off from the first instant of power-down, also with VOUT within a threshold of VDD, where
* XPCT and XPCV are both off: EN falling during the precharge left MPC on with 170 to 215 uA from VDD.
* hv, since PNW may sit at 1.8 V while ENI is at VSS.
XPCK PCG ENI PNW PNW sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER-DOWN DISCHARGE
* about 4 kOhm: 300 pF from 1.8 V in a few us
XMDV VOUT ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDR VREFS ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* BLEEDER
* 720 kOhm, 2.5 uA at 1.8 V: keeps the pass device out of deep subthreshold at no load. Each uA here
* costs about 2 uA at VDD: at 360 kOhm the efficiency at tt and 100 uA was 44.9 %, at 720 kOhm 45.6 %,
* with the phase margin at ff_hot and no load 45.1 deg either way. Its 120 k foot gives VB6 = VOUT/6
* to the below-VDD comparator.
XRB1 VOUT VB6 VSS rppd w=0.5u l=1154u
XRB2 VB6 VSS VSS rppd w=0.5u l=230u

* SOFT-START
* VREF connected only once RUN is up. Connected in HOLD too, it drove 1 uA through the soft-start path
* into the divider and lifted VFB by 60 mV, which fell away at RUN and tripped the below-target comparator.
XMSR VREF RUN VRS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 200 kOhm and 2.5 pF, tau = 0.5 us: from VOUT/6 to within 2 % in 1.4 us of the wake-up's 6 us. In
* HOLD the divider charges XCS through its 100 k: with 5 pF VREFS was up to 56 mV short at RUN, and
* VOUT drooped by 74 mV at ss -40 C as the loop first pulled the other way.
XRS VRS VREFS VSS rppd w=0.5u l=384u
XCS VREFS VSS cap_cmim w=40.8u l=40.8u
* VREFS follows VFB during HOLD, so that the loop starts with no error
XMSF VFB HOLD VREFS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE LOADS
XWE ENI VSS cparasitic c=40f
XWB ENB VSS cparasitic c=40f
XWR VREFS VSS cparasitic c=10f
XWN RUN VSS cparasitic c=30f
* n-well of MPC and its switches
XWW PNW VSS cparasitic c=30f
* taps and outputs of the lost-output comparators
XWB6 VB6 VSS cparasitic c=10f
XWD6 VD6 VSS cparasitic c=10f
XWRD VREFD VSS cparasitic c=5f
XWLK LOK VSS cparasitic c=5f
XWTK TOK VSS cparasitic c=5f
.ends startup
