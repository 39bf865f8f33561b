* Single-phase doubler core: flying capacitor, its four switches and the pass device
.subckt pump_switches VDD VSS VOUT VG G1 G2 P1 P2B ENB

* CHARGE HALF
* M1: 35 ohm at ss -40 C and 61 ohm at ss 125 C with G1 at VDD + 0.85*VOUT (body at VSS, source near VDD)
XM1 VDD G1 CT VSS sg13_hv_nmos w=100u l=0.45u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
* M3: 18 ohm at ss -40 C, 23 ohm at ss 125 C; CB stays below 1 V
XM3 CB P1 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u

* TRANSFER HALF
* M2: 92 ohm at ss -40 C, 122 ohm at ss 125 C with G2 at VSS
XM2 VOUT G2 CT NW sg13_hv_pmos w=100u l=0.4u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u
* M4: 56 ohm with its source near 0.85 V; carries the pass current, about twice the load
XM4 CB P2B VDRV VDD sg13_lv_pmos w=100u l=0.13u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u

* M2 well to the higher of CT and VOUT
XMW1 NW VOUT CT NW sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMW2 NW CT VOUT NW sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PASS DEVICE
* MPP: 40 fingers of the OTA's 1 um diode, so the pass current is 40 times the diode's. W/L = 200
* for 0.27 V across it at the transfer start at ss_cold, 100 uA; it leaves saturation late in the
* longest charge halves there, where the integrator still holds the mean.
XMPP VDRV VG VDD VDD sg13_lv_pmos w=40u l=0.2u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
* VDRV reservoir, 40 pF: MPP charges it through the charge half and it empties into CB at the
* transfer start, so MPP conducts all period and VDRV stays below VDD (0.91 V at most at tt, 1.00 V
* at ss_cold). With 2 pF, VDRV reached VDD each period, MPP dropped out of saturation and its gate
* charge kicked VG by 48 mV; with 30 pF, VDRV reached 1.04 V at ss_cold and the loop gain fell.
* Five units of 32.6 x 163 um, each under the kit's largest MIM, 163 x 163 um in all
XCD1 VDRV VSS cap_cmim w=32.6u l=163u
XCD2 VDRV VSS cap_cmim w=32.6u l=163u
XCD3 VDRV VSS cap_cmim w=32.6u l=163u
XCD4 VDRV VSS cap_cmim w=32.6u l=163u
XCD5 VDRV VSS cap_cmim w=32.6u l=163u

* FLYING CAPACITOR
* 100 pF; bottom plate (Metal5) on CB, the node driven by M3 and M4. Sixteen units of 64.55 um
* square, 258.2 x 258.2 um in all
XCF1 CT CB cap_cmim w=64.55u l=64.55u
XCF2 CT CB cap_cmim w=64.55u l=64.55u
XCF3 CT CB cap_cmim w=64.55u l=64.55u
XCF4 CT CB cap_cmim w=64.55u l=64.55u
XCF5 CT CB cap_cmim w=64.55u l=64.55u
XCF6 CT CB cap_cmim w=64.55u l=64.55u
XCF7 CT CB cap_cmim w=64.55u l=64.55u
XCF8 CT CB cap_cmim w=64.55u l=64.55u
XCF9 CT CB cap_cmim w=64.55u l=64.55u
XCF10 CT CB cap_cmim w=64.55u l=64.55u
XCF11 CT CB cap_cmim w=64.55u l=64.55u
XCF12 CT CB cap_cmim w=64.55u l=64.55u
XCF13 CT CB cap_cmim w=64.55u l=64.55u
XCF14 CT CB cap_cmim w=64.55u l=64.55u
XCF15 CT CB cap_cmim w=64.55u l=64.55u
XCF16 CT CB cap_cmim w=64.55u l=64.55u

* CT discharge in power-down
XMD CT ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends pump_switches
