level shifters, power-up state, delay and idle current

* pair a: VDD ramps first, VDDL follows with IN high, then IN toggles
vdd_a vdd_a 0 pwl 0 0 2u {vdd}
vddl_a vddl_a 0 pwl 0 0 3u 0 4u {vddl}
vin_a drive_a 0 pwl 0 0 3u 0 4u {vddl} 6u {vddl} 6.002u 0 6.5u 0 6.502u {vddl} 7u {vddl} 7.002u 0

* pair b: VDDL ramps first with IN high, VDD follows
vddl_b vddl_b 0 pwl 0 0 1u {vddl}
vdd_b vdd_b 0 pwl 0 0 2u 0 4u {vdd}
vin_b drive_b 0 pwl 0 0 1u {vddl} 6u {vddl} 6.002u 0

* input through 100 ohm, up shifter into a switch gate, then back down
rsource_a drive_a in_a 100
xup_a vddl_a vdd_a 0 in_a out_a outb_a lshift_up
cgate_a out_a 0 50f
cgate_bar_a outb_a 0 50f
xdown_a vddl_a vdd_a 0 out_a back_a lshift_down
cback_a back_a 0 10f

rsource_b drive_b in_b 100
xup_b vddl_b vdd_b 0 in_b out_b outb_b lshift_up
cgate_b out_b 0 50f
cgate_bar_b outb_b 0 50f
xdown_b vddl_b vdd_b 0 out_b back_b lshift_down
cback_b back_b 0 10f

.tran 0.05n 7.5u

* state with VDD up and VDDL still low, as for IN low
.meas tran powerup_out_v find v(out_a) at=2.9u
.meas tran powerup_outb_v find v(outb_a) at=2.9u
.meas tran idd_vddl_low avg i(vdd_a) from=2.5u to=2.9u
.meas tran idle_vddl_low_na param='abs(idd_vddl_low) * 1e9'

* VDDL at which the latch leaves its power-up state, IN rising with VDDL
.meas tran flip_vddl_v find v(vddl_a) when v(out_a)={vdd/2} rise=1

* state once both supplies are up with IN high, both orders
.meas tran vdd_first_out_v find v(out_a) at=5.9u
.meas tran vdd_first_back_v find v(back_a) at=5.9u
.meas tran vddl_first_out_v find v(out_b) at=5.9u
.meas tran vddl_first_outb_v find v(outb_b) at=5.9u

* delays at mid swing, both edges, after power-up
.meas tran up_fall trig v(in_a) val={vddl/2} fall=1 td=5.5u targ v(out_a) val={vdd/2} fall=1 td=5.5u
.meas tran up_rise trig v(in_a) val={vddl/2} rise=1 td=5.5u targ v(out_a) val={vdd/2} rise=1 td=5.5u
.meas tran upb_rise trig v(in_a) val={vddl/2} fall=1 td=5.5u targ v(outb_a) val={vdd/2} rise=1 td=5.5u
.meas tran upb_fall trig v(in_a) val={vddl/2} rise=1 td=5.5u targ v(outb_a) val={vdd/2} fall=1 td=5.5u
.meas tran down_fall trig v(out_a) val={vdd/2} fall=1 td=5.5u targ v(back_a) val={vddl/2} fall=1 td=5.5u
.meas tran down_rise trig v(out_a) val={vdd/2} rise=1 td=5.5u targ v(back_a) val={vddl/2} rise=1 td=5.5u

* idle current with the input low, then high
.meas tran idd_low avg i(vdd_a) from=6.3u to=6.45u
.meas tran iddl_low avg i(vddl_a) from=6.3u to=6.45u
.meas tran idd_high avg i(vdd_a) from=6.8u to=6.95u
.meas tran iddl_high avg i(vddl_a) from=6.8u to=6.95u

* figures
.meas tran delay_up_ns param='max(max(up_rise, up_fall), max(upb_rise, upb_fall)) * 1e9'
.meas tran delay_down_ns param='max(down_rise, down_fall) * 1e9'
.meas tran idle_na param='max(abs(idd_low) + abs(iddl_low), abs(idd_high) + abs(iddl_high)) * 1e9'

.end
