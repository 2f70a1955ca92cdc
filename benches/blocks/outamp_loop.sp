outamp and feedback in the output loop
vdd vdd 0 {vdd}
vdda vdda vdd 0

* bias
ibn vdd vbn 1u
xbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
ibp vbp 0 1u
xbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1

* reference
vref vref_source 0 {vdd/2}
rref vref_source vref 10k

* input current, cascoded PMOS mirror like an array line
iin gate2 0 dc 51.2u pwl(0 0 2u 0 2.01u 51.2u 12u 51.2u 12.01u 0)
xr1 gate1 gate1 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 m=1
xr2 gate2 gate2 gate1 vdd sg13_hv_pmos w=20u l=1u ng=2 m=1
xo1 line1 gate1 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 m=1
xo2 line2 gate2 line1 vdd sg13_hv_pmos w=20u l=1u ng=2 m=1
vsum line2 sum 0

* cascode drains and mirror on the summing node
csum sum 0 300f

* amplifier, loop probe and feedback
xamp vdda 0 vbn vbp vref inn outa_amp outamp
vprobe outa outa_amp dc 0 ac 0
iprobe 0 outa dc 0 ac 0
xfb vdd 0 outa out sum vref vdd 0 0 vdd inn feedback
cload out 0 10p

.control
* operating points at full current and at zero
op
let i_full = i(vsum)
let idd_full = -i(vdda)
let out_v_full = v(out)
set full_plot = $curplot
alter iin dc=0
op
let idd_zero = -i(vdda)
let out_v_zero = v(out)
let idd_ua = 1e6*max({$full_plot}.idd_full, idd_zero)
let gain_error_pct = 100*((out_v_zero - {$full_plot}.out_v_full)/(20k*{$full_plot}.i_full) - 1)
let out_v_full = {$full_plot}.out_v_full
echo "idd_ua = $&idd_ua"
echo "out_v_zero = $&out_v_zero"
echo "out_v_full = $&out_v_full"
echo "gain_error_pct = $&gain_error_pct"

* loop gain at OUTA by double injection, at full current
alter iin dc=51.2u
alter vprobe acmag=1
alter iprobe acmag=0
ac dec 40 1k 1g
let tv = -v(outa_amp)/v(outa)
set voltage_plot = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 1g
let ti = i(vprobe)/(1 - i(vprobe))
let tv = {$voltage_plot}.tv
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac loop_dc_db find loop_db at=1k
meas ac ugb when loop_db=0
meas ac phase_ugb find loop_deg when loop_db=0
let pm_amp_deg = 180 + phase_ugb
let ugb_mhz = ugb/1e6
echo "pm_amp_deg = $&pm_amp_deg"
echo "ugb_mhz = $&ugb_mhz"

* current step 0 to 51.2 uA and back
save v(out)
tran 2n 22u 0 5n
let v_high = v(out)[0]
meas tran v_low find v(out) at=11.9u
let step = v_high - v_low
let v80 = v_high - 0.2*step
let v20 = v_high - 0.8*step
meas tran fall80 when v(out)=v80 fall=1 from=2u
meas tran fall20 when v(out)=v20 fall=1 from=2u
meas tran rise20 when v(out)=v20 rise=1 from=12u
meas tran rise80 when v(out)=v80 rise=1 from=12u
let slew_v_per_us = 0.6*step/(fall20 - fall80)/1e6
let slew_rise_v_per_us = 0.6*step/(rise80 - rise20)/1e6
let outside_low = (abs(v(out) - v_low) gt 2m)*(time lt 12u)
let outside_high = abs(v(out) - v_high) gt 2m
let settle_us = (vecmax(time*outside_low) - 2u)*1e6
let settle_rise_us = (vecmax(time*outside_high) - 12u)*1e6
echo "slew_v_per_us = $&slew_v_per_us"
echo "settle_us = $&settle_us"
echo "slew_rise_v_per_us = $&slew_rise_v_per_us"
echo "settle_rise_us = $&settle_rise_us"
.endc
.end
