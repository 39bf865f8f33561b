* Testbench parts shared by the decks

* LOAD
* Current sink: hv NMOS cascode mirror, 1:1. The cascode holds the lower devices at equal drains, so at
* 100 uA in the output sinks within 0.02 uA of it from 1.7 to 2 V and within 0.05 uA from 1.5 V (DC
* sweeps of the mirror alone, tt, ss and ff at -40 and 125 C). The simple mirror sank 101.7 uA at
* 1.8 V. Below about 1.4 V it sinks less, and it stops as VOUT falls to VSS, as a real load does.
.subckt tb_mirror OUT IN VSS
XM1 MB MB VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM3 IN IN MB VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM2 MID MB VSS VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XM4 OUT IN MID VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
.ends tb_mirror

* The mirror fed by iref from a supply of its own
.subckt tb_load OUT VSS iref=100u
Vsup sup VSS 3.3
Iref sup in {iref}
Xm OUT in VSS tb_mirror
.ends tb_load

* SWITCH THRESHOLDS
* Constant-current thresholds (100 nA x W/L) of one finger of each pump switch, biased as it sits in the
* pump: T1 - VDD is M1's (body at VSS, source at VDD), 1.8 - T2 is M2's, T3 is M3's, 0.8 - T4 is M4's.
.subckt tb_thresholds T1 T2 T3 T4 VDD VSS
Vhi hi VSS 3.3
Vmid mid VSS 1.8
Vdrv drv VSS 0.8
I1 hi T1 1.11u
XM1 T1 T1 VDD VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
I2 T2 VSS 1.25u
XM2 T2 T2 mid mid sg13_hv_pmos w=5u l=0.4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
I3 VDD T3 3.08u
XM3 T3 T3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
I4 T4 VSS 3.85u
XM4 T4 T4 drv VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends tb_thresholds
