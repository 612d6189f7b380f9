* Corner ss_cold
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp -40
.param vdd=3.0
