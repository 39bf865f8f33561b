* run at ss, 1.08 V, -40 C, res wcs, cap bcs, hbt wcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.temp -40
.param vdd=1.08
.include cells.spice
