THEDRA supply rejection from 10 kHz to 1 MHz, codes 512, 0 and 1023

.include static.spice
.include nodesets.spice

vdd vdd 0 dc {vdd} ac 1

.control
* code 512
ac dec 20 10k 1meg
let gain = mag(v(out))
wrdata psrr512.txt gain

* code 0
alterparam msb_on = 0
reset
ac dec 20 10k 1meg
let gain = mag(v(out))
wrdata psrr0.txt gain

* code 1023
alterparam msb_on = 1
alterparam bits_on = 1
reset
ac dec 20 10k 1meg
let gain = mag(v(out))
wrdata psrr1023.txt gain
.endc
.end
