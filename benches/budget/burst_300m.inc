* 48 cycles at 300 MHz from 6.67 ns to the closing edge at 166.67 ns, half-cycles counted at a quarter of vdd
.param period=3.33333n edge=0.1n en_on=4n en_off=163n stop=190n share=0.25 step=0.25n
