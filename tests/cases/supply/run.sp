* run at tt, 1.2 V, 25 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.param iload=100u
.include cells.spice
.param iload=ILOAD
