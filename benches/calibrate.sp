THEDRA calibration at start-up, then codes 0, 1023, 511 and 512

.include macro.spice

* supplies ramp in 5 us; reset is released at the end of the ramp
vdd vdd 0 pwl 0 0 5u {vdd}
vddl vddl 0 pwl 0 0 5u {vddl}
vref vref_source 0 pwl 0 0 5u {vdd/2}
vrst rst_source 0 pwl 0 0 5u 0 5.002u {vddl}

* 1 MHz clock, 2 ns edges
vclk clk_source 0 pulse 0 {vddl} 0.5u 2n 2n 498n 1u

* code 0 through calibration, then 1023 at 72 us, 511 at 78 us, 512 at 84 us
* Code 512 is held for 14 us because the out line's cascode loop takes about 12 us to settle
* within 0.01 LSB after the line's current steps from 1 to 512 units.
vlow low_source 0 pwl 0 0 72u 0 72.002u {vddl} 84u {vddl} 84.002u 0
vmsb msb_source 0 pwl 0 0 72u 0 72.002u {vddl} 78u {vddl} 78.002u 0 84u 0 84.002u {vddl}
rcode0 code0 low_source 100
rcode1 code1 low_source 100
rcode2 code2 low_source 100
rcode3 code3 low_source 100
rcode4 code4 low_source 100
rcode5 code5 low_source 100
rcode6 code6 low_source 100
rcode7 code7 low_source 100
rcode8 code8 low_source 100
rcode9 code9 msb_source 100

* start every node at 0 V with the supplies, so the run skips the operating point
.tran 5n 98u 0 20n uic
.save v(out) v(vdd) vdd#branch v(ready) v(rst_n) v(fs) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(xcore.xanalog.outl) v(xcore.xanalog.dref) v(xcore.xanalog.d1) v(xcore.xanalog.d2)
.control
run
let outl_dref = v(xcore.xanalog.outl) - v(xcore.xanalog.dref)
let d2_d1 = v(xcore.xanalog.d2) - v(xcore.xanalog.d1)
let idd = -vdd#branch
wrdata calibrate.txt v(out) idd v(ready) v(rst_n) v(fs) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) outl_dref d2_d1 v(vdd)
.endc
.end
