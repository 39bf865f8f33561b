* Break-before-make phase generator, VOUT-domain level shifters and the G1 bootstrap
.subckt gate_driver PCLK ENI RUN VOUT VDD VSS P1 P2B G1 G2

* ENABLE
XIE1N ENB ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIE1P ENB ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIC1N PCLKN PCLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIC1P PCLKN PCLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PCLKD: the transfer stack's top device, one stage behind the keepers on PCLKN
XIC2N PCLKD PCLKN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIC2P PCLKD PCLKN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* SENSED GATES
* M3 off: trips near the lv NMOS threshold, strong NMOS against a 0.3/1 PMOS
XS3N M3OFF P1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The weak side is a short switch in series with a long device whose gate sits on the rail. A long
* device switched by P1 or P2B coupled their edges through its channel, 0.1 V past the rails at tt.
XS3P M3OFF P1 XS3Q VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS3R XS3Q VSS VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* M4 off: trips near VDD less the lv PMOS threshold, above what M4's source at VDRV needs
XS4P M4ONX P2B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4N M4ONX P2B XS4S VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4R XS4S VDD VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XS4BN M4OFF M4ONX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4BP M4OFF M4ONX VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* M1 off: GB below about VDD/2 leaves G1 - VDD near 0.5 V, under M1's body-raised threshold.
* 0.7 um: GB swings to VOUT, and at 1 um its edge kicked M1OFF 0.11 V below VSS at tt.
XS1N M1OFF GB VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XS1P M1OFF GB VDD VDD sg13_hv_pmos w=0.7u l=0.4u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
* M2 off: VOUT-domain, strong PMOS against a 0.3/2 NMOS trips near VOUT less the hv PMOS threshold
XS2P M2ON G2 VOUT VOUT sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2N M2ON G2 VSS VSS sg13_hv_nmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* 0.7 um, as XS1, against the kick of M2ON's VOUT swing on M2OFF
XS2BN M2OFF M2ON VSS VSS sg13_hv_nmos w=0.7u l=0.45u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u
XS2BP M2OFF M2ON VDD VDD sg13_hv_pmos w=0.7u l=0.4u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* TRANSFER ENABLE
* XTN low only with PCLK high, RUN high and both charge switches sensed off. Until RUN, only the
* charge half and the G1 bootstrap run: a transfer with M1 not yet booted would pump VOUT negative.
XT1N XTN PCLKD XTA VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT2N XTA M3OFF XTB VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT3N XTB M1OFF XTC VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT5N XTC RUN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT5P XTN RUN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT1P XTN PCLKD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2P XTN M3OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT3P XTN M1OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Keepers hold the inner nodes at VSS while PCLK is low. Left floating once the top device was off,
* they were pulled about 0.4 V below VSS as M3OFF and M1OFF fell, 1.6 V across the top device.
XTKA XTA PCLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTKB XTB PCLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* Delay of about 0.35 ns at every corner, against the fast switches at ff 125 C: short switching
* devices starved by long ones with their gates on the rails, into 15 fF. An inverter of long devices
* kicked its output 0.3 V past the rails through its own channel.
XT6N XTD XTN XTS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT6R XTS VDD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT6P XTD XTN XTQ VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT6Q XTQ VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT6C XTD VSS cap_cmim w=3.16u l=3.16u
XT7N XTE XTD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XT7P XTE XTD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4N XT XTE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT4P XT XTE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CHARGE ENABLE
* XCN low only with PCLK low and both transfer switches sensed off
XC1N XCN PCLKN XCA VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XC2N XCA M4OFF XCB VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XC3N XCB M2OFF VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XC1P XCN PCLKN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2P XCN M4OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3P XCN M2OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* keepers while PCLK is high, off before PCLKN turns the top device on
XCKA XCA PCLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCKB XCB PCLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* delay, as XT6
XC8N XCD XCN XCS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC8R XCS VDD VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC8P XCD XCN XCQ VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC8Q XCQ VSS VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC8C XCD VSS cap_cmim w=3.16u l=3.16u
XC9N XCE XCD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC9P XCE XCD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* boot enable: charge half and enabled
XC4N XEN XCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC4P XEN XCE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5N XBN XEN XBA VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6N XBA ENI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5P XBN XEN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC6P XBN ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7N XB XBN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC7P XB XBN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LV GATE DRIVE
* P1 into M3 (about 80 fF)
XP1N P1 XCE VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1P P1 XCE VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* P2B into M4 (about 200 fF), low only once M2 is sensed on. With M2 first, CT settles on VOUT
* before M4 lifts CB, so the VDRV reservoir is not dumped into a floating CT.
XM2SN M2SEEN M2OFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2SP M2SEEN M2OFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2AN P2A XT P2C VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2BN P2C M2SEEN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* keeper while XT is low; XTE leads XT by a stage at both edges
XP2K P2C XTE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2AP P2A XT VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2BP P2A M2SEEN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2IN P2D P2A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2IP P2D P2A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP2N P2B P2D VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XP2P P2B P2D VDD VDD sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* G2 LEVEL SHIFTER
* hv pull-downs at VGS = VDD overpower the 1/0.4 cross-coupled pair at VGS = -VOUT
XL2NA L2B XTE VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2NB L2 XT VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2PA L2B L2 VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2PB L2 L2B VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* G2 buffer: G2 at VSS while XT is high
XG2AN G2A L2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG2AP G2A L2 VOUT VOUT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* into M2 (about 300 fF)
XG2BN G2 G2A VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XG2BP G2 G2A VOUT VOUT sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* BOOT LEVEL SHIFTER
XLBNA LBB XB VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLBNB LB XBN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLBPA LBB LB VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLBPB LB LBB VOUT VOUT sg13_hv_pmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* GBX: boot bottom of G1X, at VOUT while GB is low
XGXN GBX LB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGXP GBX LB VOUT VOUT sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* GB: boot bottom of G1, into 2 pF in series with M1's gate
XGBN GB GBX VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XGBP GB GBX VOUT VOUT sg13_hv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u

* G1 BOOTSTRAP
* Boot capacitors charged to VDD and stacked on VOUT: G1 swings VDD to VDD + 0.85*VOUT
XCB1 G1 GB cap_cmim w=36.5u l=36.5u
XCB2 G1X GBX cap_cmim w=16.3u l=16.3u
* cross-coupled refresh to VDD, each gated by the other boot node
XMA VDD G1X G1 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB VDD G1 G1X VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* G1 and G1X to VSS in power-down, so that M1 cannot charge CT
XMG1 G1 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2 G1X ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends gate_driver
