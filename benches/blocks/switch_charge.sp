switch_charge: charge on SUM at the edges of FS

* supplies
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}

* reference through 10 kOhm
vref vref_source 0 {vdd/2}
rref vref_source vref 10k

* SUM held at VREF, as by C_int in calibration; the source's current is the switch charge
vhold sum_hold 0 {vdd/2}
vsense sum sum_hold 0

* amplifier output held at VREF, so that only the switches move charge
vouta outa 0 {vdd/2}
cload out 0 10p

* INN loaded by a copy of the amplifier's input device (MI1) at its closed-loop levels; the whole
* amplifier would run open loop here, with its output at a rail
vtail tail 0 {vdd/2+0.9}
vfold fold 0 0.18
xinput fold inn tail tail sg13_hv_pmos w=8u l=2u ng=2 m=1

* FS from its level shifter: opens at 2 us, closes at 5 us
vfs fs_logic 0 pwl 0 {vddl} 2u {vddl} 2.002u 0 5u 0 5.002u {vddl}
xlfs vddl vdd 0 fs_logic fs fsb lshift_up

* C_int connected, as for the whole calibration
vhigh high_source 0 {vdd}
vlow low_source 0 0
rci ci high_source 100
rcib cib low_source 100

xfb vdd 0 outa out sum vref fs fsb ci cib inn feedback

.save i(vsense) v(fs) v(fsb)
.tran 0.1n 7u 0 0.5n
.control
run
meas tran leak avg i(vsense) from=1.5u to=1.9u
meas tran q_open integ i(vsense) from=1.9u to=2.9u
meas tran q_close integ i(vsense) from=4.9u to=5.9u
let q_open_fc = 1e15*(q_open - leak*1u)
let q_close_fc = 1e15*(q_close - leak*1u)
let q_worst_fc = max(abs(q_open_fc), abs(q_close_fc))
echo "q_open_fc = $&q_open_fc"
echo "q_close_fc = $&q_close_fc"
echo "q_worst_fc = $&q_worst_fc"
.endc
.end
