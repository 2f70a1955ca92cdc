outamp supply rejection at 100 kHz
* ripple the supply of the amplifier, feedback and biases
vdd vdd 0 {vdd}
vripple vdda vdd dc 0 ac 1

* derive the biases from the rippled supply, as the bias cell does
ibn vdda vbn 1u
xbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
ibp vbp 0 1u
xbp vbp vbp vdda vdda sg13_hv_pmos w=2u l=2u ng=1 m=1

* set the reference
vref vref_source 0 {vdd/2}
rref vref_source vref 10k

* feed the input through a cascoded PMOS mirror on the clean supply
iin gate2 0 dc 0
xr1 gate1 gate1 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 m=1
xr2 gate2 gate2 gate1 vdd sg13_hv_pmos w=20u l=1u ng=2 m=1
xo1 line1 gate1 vdd vdd sg13_hv_pmos w=20u l=4u ng=2 m=1
xo2 line2 gate2 line1 vdd sg13_hv_pmos w=20u l=1u ng=2 m=1
vsum line2 sum 0

* load the summing node like the cascode drains and mirror
csum sum 0 300f

* close the loop on the rippled supply
* FS and CIB are tied to the rippled rail as the level shifters drive them. At full
* current the sense switch resistance then moves with VDD and sets psrr_full_db.
xamp vdda 0 vbn vbp vref inn outa outamp
xfb vdda 0 outa out sum vref vdda 0 0 vdda inn feedback
cload out 0 10p

.control
save v(out) v(sum)

* measure at zero input current, as at code 512
echo "ac at zero input current"
ac lin 1 100k 100k
let psrr_db = -db(v(out))
let sum_zero_mv = 1e3*mag(v(sum))
echo "psrr_db = $&psrr_db"
echo "sum_zero_mv = $&sum_zero_mv"

* measure at full input current, as at code 0
echo "ac at 51.2 uA input current"
alter iin dc=51.2u
ac lin 1 100k 100k
let psrr_full_db = -db(v(out))
let sum_full_mv = 1e3*mag(v(sum))
echo "psrr_full_db = $&psrr_full_db"
echo "sum_full_mv = $&sum_full_mv"
.endc
.end
