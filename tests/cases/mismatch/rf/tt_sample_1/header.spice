* tt sample 1
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
.param vref=0.6
