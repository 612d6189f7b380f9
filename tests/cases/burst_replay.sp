* replay of the hand-computed burst case
vvdd vdd 0 pwl(0n 3.3)
vvddl vddl 0 pwl(0n 1.2)
vcarrier carrier 0 pwl(0n 0 39.9n 0 40.1n 1.2 71.15n 1.2 71.35n 0 102.4n 0 102.6n 1.2 133.65n 1.2 133.85n 0 164.9n 0 165.1n 1.2 196.15n 1.2 196.35n 0 227.4n 0 227.6n 1.2)
ven en 0 pwl(0n 0 49.9n 0 50.1n 1.2 169.9n 1.2 170.1n 0)
voutp outp 0 pwl(0n 3.3 60n 3.3 61n 0.2 104n 0.2 105n 3.2 135.25n 3.2 136.25n 0.2 166.5n 0.2 167.5n 3.1 197.75n 3.1 198.75n 0.2 229n 0.2 232n 3.26 236n 3.3)
voutn outn 0 pwl(0n 3.3 60n 3.3 61n 0.2 135.25n 0.2 136.25n 3.3 166.5n 3.3 167.5n 0.2 197.75n 0.2 198.75n 3.15 229n 3.15 230n 3.34 236n 3.3)
vidd idd 0 pwl(0n 0 60n 0 61n 0.05 150n 0.05 151n 0.09 236n 0.09 237n 0)
.control
set num_threads=1
tran 100p 252.5n
let idd = v(idd)
set wr_vecnames
set wr_singlescale
wrdata wave.txt v(vdd) v(vddl) v(carrier) v(en) v(outp) v(outn) idd
.endc
.end
