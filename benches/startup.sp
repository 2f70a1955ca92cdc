THEDRA start-up from the supply ramp in both orders at codes 512 and 0

.include macro.spice

* Four power-ups, 45 us apart, each supply ramping over 5 us with RST_N low:
* VDD then VDDL at code 512 (ramps end at 10 us) and at code 0 (55 us),
* VDDL then VDD at code 512 (100 us) and at code 0 (145 us).
vdd vdd 0 pwl 0 0 5u {vdd} 39u {vdd} 40u 0
+ 45u 0 50u {vdd} 84u {vdd} 85u 0
+ 95u 0 100u {vdd} 129u {vdd} 130u 0
+ 140u 0 145u {vdd}
vddl vddl 0 pwl 0 0 5u 0 10u {vddl} 39u {vddl} 40u 0
+ 50u 0 55u {vddl} 84u {vddl} 85u 0
+ 90u 0 95u {vddl} 129u {vddl} 130u 0
+ 135u 0 140u {vddl}
vref vref_source 0 pwl 0 0 5u {vdd/2} 39u {vdd/2} 40u 0
+ 45u 0 50u {vdd/2} 84u {vdd/2} 85u 0
+ 95u 0 100u {vdd/2} 129u {vdd/2} 130u 0
+ 140u 0 145u {vdd/2}
vmsb msb_source 0 pwl 0 0 5u 0 10u {vddl} 39u {vddl} 40u 0
+ 90u 0 95u {vddl} 129u {vddl} 130u 0
vrst rst_source 0 0
vclk clk_source 0 pulse 0 {vddl} 0.5u 2n 2n 498n 1u
vlow low_source 0 0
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
.tran 5n 174u 0 20n uic
.save v(out) v(vref) v(vdd) v(xcore.vgp)
.control
run
let vdd_vgp = v(vdd) - v(xcore.vgp)
wrdata startup.txt v(out) v(vref) vdd_vgp
.endc
.end
