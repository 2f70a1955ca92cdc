THEDRA full-scale step, untrimmed

.include macro.spice

* supplies ramp in 5 us; reset stays low, so the trim rests at mid range
vdd vdd 0 pwl 0 0 5u {vdd}
vddl vddl 0 pwl 0 0 5u {vddl}
vref vref_source 0 pwl 0 0 5u {vdd/2}
vrst rst_source 0 0
vclk clk_source 0 pulse 0 {vddl} 0.5u 2n 2n 498n 1u

* codes 128, 384, 640, 896, 0, then 1023 at 49 us and 0 at 57 us
vlow low_source 0 pwl 0 0 49u 0 49.002u {vddl} 57u {vddl} 57.002u 0
vb7 b7_source 0 pwl 0 0 5u {vddl} 43u {vddl} 43.002u 0 49u 0 49.002u {vddl} 57u {vddl} 57.002u 0
vb8 b8_source 0 pwl 0 0 25u 0 25.002u {vddl} 31u {vddl} 31.002u 0 37u 0 37.002u {vddl} 43u {vddl} 43.002u 0
+ 49u 0 49.002u {vddl} 57u {vddl} 57.002u 0
vb9 b9_source 0 pwl 0 0 31u 0 31.002u {vddl} 43u {vddl} 43.002u 0 49u 0 49.002u {vddl} 57u {vddl} 57.002u 0
rcode0 code0 low_source 100
rcode1 code1 low_source 100
rcode2 code2 low_source 100
rcode3 code3 low_source 100
rcode4 code4 low_source 100
rcode5 code5 low_source 100
rcode6 code6 low_source 100
rcode7 code7 b7_source 100
rcode8 code8 b8_source 100
rcode9 code9 b9_source 100

* start every node at 0 V with the supplies, so the run skips the operating point
.tran 5n 65u 0 20n uic
.save v(out)
.control
run
wrdata fullscale.txt v(out)
.endc
.end
