* Corner ff_cold
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.temp -40
.param vdd=3.6
