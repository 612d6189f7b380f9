* 312.5 ns burst at 16 MHz, five cycles from 62.5 ns to the closing edge at 375 ns, half-cycles counted at half of vdd
.param period=62.5n edge=0.2n en_on=10n en_off=290n stop=420n share=0.5 step=1n
