* Carrier driver: an inverter of the kit's smallest standard-cell sizes into a load
.lib cornerMOSlv.lib mos_ss
.param vddl=1.08
vddl vddl 0 {vddl}
vin in 0 pulse(0 {vddl} 1n 0.1n 0.1n 9.9n 20n)

* sg13g2_inv_1 sizes, drawn from the kit's devices
.subckt driver in out vddl
xp out in vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1
xn out in 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends

x10 in o10 vddl driver
c10 o10 0 10f
x20 in o20 vddl driver
c20 o20 0 20f
x30 in o30 vddl driver
c30 o30 0 30f
x40 in o40 vddl driver
c40 o40 0 40f

.control
set num_threads=1
let low = 0.1 * 1.08
let high = 0.9 * 1.08
foreach temp -40 125
  option temp=$temp
  tran 1p 25n
  foreach load 10 20 30 40
    meas tran fall_start when v(o$load)=$&high fall=1
    meas tran fall_end when v(o$load)=$&low fall=1
    meas tran rise_start when v(o$load)=$&low rise=1
    meas tran rise_end when v(o$load)=$&high rise=1
    let rise_ns = (rise_end - rise_start) * 1e9
    let fall_ns = (fall_end - fall_start) * 1e9
    echo "rise_{$load}ff_t{$temp}_ns = $&rise_ns"
    echo "fall_{$load}ff_t{$temp}_ns = $&fall_ns"
  end
end
.endc
.end
