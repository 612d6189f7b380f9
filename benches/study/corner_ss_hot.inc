* Corner ss_hot
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.temp 125
.param vdd=3.0
