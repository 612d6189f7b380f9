* replay of the base switching case
va a 0 pwl(0n 0 9.9n 0 10.1n 3.3 19.9n 3.3 20.1n 0 29.9n 0 30.1n 3.3 39.9n 3.3 40.1n 0 49.9n 0 50.1n 3.3 59.9n 3.3 60.1n 0)
vb b 0 pwl(0n 0 19.9n 0 20.1n 3.3 29.9n 3.3 30.1n 0 39.9n 0 40.1n 3.3 49.9n 3.3 50.1n 0 59.9n 0 60.1n 3.3 69.9n 3.3 70.1n 0)
vclamp clamp 0 pwl(0n 3.3 4.9n 3.3 5.1n 0 69.9n 0 70.1n 3.3)
voutp outp 0 pwl(0n 3.3 6.3n 3.3 7.3n 0.3 11n 0.3 11.5n 2.9 21n 2.9 21.5n 0.3 31n 0.3 31.5n 2.9 41n 2.9 41.5n 0.3 51n 0.3 51.5n 2.9 61n 2.9 61.5n 0.3 71n 0.3 74n 3.3)
voutn outn 0 pwl(0n 3.3 6.3n 3.3 7.3n 0.3 11n 0.3 11.5n 0.3 21n 0.3 21.5n 2.9 31n 2.9 31.5n 0.3 41n 0.3 41.5n 2.9 51n 2.9 51.5n 0.3 61n 0.3 61.5n 2.9 71n 2.9 74n 3.3)
.subckt unit
vgpu_p gpu_p 0 pwl(0n 3.3 11.23n 3.3 11.56n 0 20.54n 0 20.87n 3.3 31.23n 3.3 31.56n 0 40.54n 0 40.87n 3.3 51.23n 3.3 51.56n 0 60.54n 0 60.87n 3.3)
vgpd_p gpd_p 0 pwl(0n 0 6.24n 0 6.57n 3.3 10.53n 3.3 10.86n 0 21.24n 0 21.57n 3.3 30.53n 3.3 30.86n 0 41.24n 0 41.57n 3.3 50.53n 3.3 50.86n 0 61.24n 0 61.57n 3.3 70.53n 3.3 70.86n 0)
vgpu_n gpu_n 0 pwl(0n 3.3 21.23n 3.3 21.56n 0 30.54n 0 30.87n 3.3 41.23n 3.3 41.56n 0 50.54n 0 50.87n 3.3 61.23n 3.3 61.56n 0 70.54n 0 70.87n 3.3)
vgpd_n gpd_n 0 pwl(0n 0 6.24n 0 6.57n 3.3 20.53n 3.3 20.86n 0 31.24n 0 31.57n 3.3 40.53n 3.3 40.86n 0 51.24n 0 51.57n 3.3 60.53n 3.3 60.86n 0)
vgcl gcl 0 pwl(0n 0 5.55n 0 5.88n 3.3 70.82n 3.3 71.15n 0)
.ends
.subckt group
xu0 unit
.ends
xg1 group
vshoot1_p shoot_p 0 0
ishoot1_p 0 shoot_p pwl(0n 0 20.8n 0 21.05n 0.0001 21.3n 0 30.8n 0 31.05n 0.0001 31.3n 0 40.8n 0 41.05n 0.0001 41.3n 0 50.8n 0 51.05n 0.0001 51.3n 0 60.8n 0 61.05n 0.0001 61.3n 0)
vshoot1_n shoot_n 0 0
ishoot1_n 0 shoot_n pwl(0n 0 20.8n 0 21.05n -0.0001 21.3n 0 30.8n 0 31.05n -0.0001 31.3n 0 40.8n 0 41.05n -0.0001 41.3n 0 50.8n 0 51.05n -0.0001 51.3n 0 60.8n 0 61.05n -0.0001 61.3n 0)
.control
set num_threads=1
tran 10p 95n 0 50p
set wr_vecnames
set wr_singlescale
wrdata wave.txt v(a) v(b) v(clamp) v(outp) v(outn) v(xg1.xu0.gpu_p) v(xg1.xu0.gpd_p) v(xg1.xu0.gpu_n) v(xg1.xu0.gpd_n) v(xg1.xu0.gcl) i(vshoot1_p) i(vshoot1_n)
let vdd = 3.3
let vt_pu = 0.7
let vt_pd = 0.6
let vt_cl = 0.8
print vdd vt_pu vt_pd vt_cl > thresholds.txt
.endc
.end
