* 1.5 us powered down at 16 MHz with a 10 ns largest step
.param period=62.5n edge=0.2n en_on=2u en_off=3u stop=1.5u step=10n
