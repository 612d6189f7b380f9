* Coil load of tx_driver
* The 10-turn on-chip NMR microcoil at 16 MHz, from Single-chip dynamic nuclear
* polarization microsystems, section 2.3 (NMR detector).
.subckt coil a b
rcoil a mid 28
lcoil mid b 17n
.ends coil
