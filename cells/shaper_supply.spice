* Switched supply of the shaper's cells, the shaper's enable and its output clamps
.subckt shaper_supply ENI PCLKS RUNS VDD VSS VDDS SHEN PCLK SRUN

* ENABLE
XIEN ENIB ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIEP ENIB ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* POWER SWITCH
* header: about 200 ohm at ss -40 C against the shaper's mean current (27 uA by OpenSTA, 19 to 35 uA on
* the cells' transistors). L = 0.2 um, so that the switched rail draws about 0.1 uA off at ff 125 C.
XMH VDDS ENIB VDD VDD sg13_lv_pmos w=10u l=0.2u ng=2 as=1.9p ad=1.7p ps=13.8u pd=6.9u
* VDDS to VSS while off, so that no gate on the rail floats
XMP VDDS ENIB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 10 pF decoupling: the cells take up to 0.7 pC at one CLK edge where several clock domains switch, which
* pulled VDDS down by 8 % (ss -40 C) and 11 % (ff 125 C) with 5 pF
XCD VDDS VSS cap_cmim w=81.6u l=81.6u

* RAIL GOOD
* SHEN rises about 50 ns after ENI and falls with it: the shaper's reset holds until VDDS is back
XRD ENI RDLY VSS rppd w=0.5u l=192u
XCR RDLY VSS cap_cmim w=18.3u l=18.3u
* ENI, which falls first, at the foot of the stack
XNA1 SHENA RDLY SNA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA2 SNA ENI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA3 SHENA ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNA4 SHENA RDLY VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XISN SHEN SHENA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XISP SHEN SHENA VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT CLAMPS
* the shaper's outputs held low until the rail is back, so the buffers below never see a floating input
XCK PCLKS SHENA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCL RUNS SHENA VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT BUFFERS ON VDD
XBP PCLK PCLKS VDD VSS sg13g2_buf_2
XBR SRUN RUNS VDD VSS sg13g2_buf_1

* WIRE LOADS
XWV VDDS VSS cparasitic c=20f
XWP PCLKS VSS cparasitic c=10f
XWR RUNS VSS cparasitic c=10f
.ends shaper_supply
