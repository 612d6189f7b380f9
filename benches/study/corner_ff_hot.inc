* Corner ff_hot
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.temp 125
.param vdd=3.6
