* Corner tt with mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.temp 27
.param vdd=3.3
