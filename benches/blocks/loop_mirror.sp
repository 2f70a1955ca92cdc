loop_mirror: sink mirror fed by the segment, its active cascode and the trim segments

* supply
vdd vdd 0 {vdd}

* bias current, 1 uA out of the pin through 1 GOhm and 1 pF
ibias ibias 0 1u
ribias ibias 0 1g
cibias ibias 0 1p

* bias cell and unit array, every bit and the half step on the dump line
xbias vdd 0 ibias dref vgp vbn vbp vswl refd bias
xarray vdd 0 vgp refd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0
+ 0 vdd outl dmpl segd vswl array

* out line into the amplifier's virtual ground, dump line to VSS
vline line 0 {vdd/2}
xota_out vdd 0 vbn vbp dref outl outg ota_n
xcasc_out vdd vgp outl outg line casc_p
xota_dmp vdd 0 vbn vbp dref dmpl dmpg ota_n
xcasc_dmp vdd vgp dmpl dmpg 0 casc_p

* segment with its cascode into the mirror input; vin senses the 513 units
xota_seg vdd 0 vbn vbp dref segd segg ota_n
xcasc_seg vdd vgp segd segg seg casc_p
vin seg in 0

* summing node at half supply through 1 kOhm
vref vref 0 {vdd/2}
rsum vref sum_feed 1k
vout sum_feed sum 0
csum sum 0 10p

* steering to SUM, trim code 32
rmsb msb_drive msb 1k
vmsb msb_drive 0 {vdd}
rmsbb msbb_drive msbb 1k
vmsbb msbb_drive 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vtb0 tb0 0 {vdd}
vtb1 tb1 0 {vdd}
vtb2 tb2 0 {vdd}
vtb3 tb3 0 {vdd}
vtb4 tb4 0 {vdd}
vtb5 tb5 0 0

* sink with its cascode loop opened between the OTA output and the cascode gate
xsink vdd 0 vbn vbp in d1 d2 casg_d casg_l sum msb msbb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 sink
vz casg_l casg_d dc 0 ac 0
iz 0 casg_l dc 0 ac 0

* Start every operating point from the trim-code-32 solution, so that it converges directly.
* The trim sweep moves only the segments' top nodes, which get no nodeset.
.include loop_mirror_nodesets.spice

.control
save all
echo "loop_mirror: operating point at trim code 32"
op
wrnodev loop_mirror_nodes.txt
let vdd_v = v(vdd)
let d1_v = v(d1)
let in_v = v(in)
let d2_minus_d1_mv = 1000*(v(d2) - v(d1))
let casg_v = v(casg_l)
let vgp_v = v(vgp)
let segd_v = v(segd)
echo "d1_v = $&d1_v"
echo "in_v = $&in_v"
echo "d2_minus_d1_mv = $&d2_minus_d1_mv"
echo "casg_v = $&casg_v"
echo "vgp_v = $&vgp_v"
echo "segd_v = $&segd_v"

* loop gain from a voltage and a current injection (Middlebrook)
echo "loop_mirror: loop gain"
alter vz acmag = 1
ac dec 40 100 1g
let loop_v = -v(casg_d)/v(casg_l)
alter vz acmag = 0
alter iz acmag = 1
ac dec 40 100 1g
let probe = i(vz)
let loop_i = probe/(1 - probe)
let loop = (ac1.loop_v*loop_i - 1)/(ac1.loop_v + loop_i + 2)
let gain_db = db(loop)
let phase = 180 + 180/pi*cph(loop)
meas ac ugb when gain_db=0
meas ac pm_mirror_deg find phase when gain_db=0
let ugb_mhz = ugb/1e6
echo "ugb_mhz = $&ugb_mhz"
setplot op1

* sweep every trim code
echo "loop_mirror: trim codes 0 to 63"
let gain = vector(64)
let code = 0
while code < 64
  let bit = 0
  while bit < 6
    let level = floor(code/2^bit) - 2*floor(code/2^(bit+1))
    let high = vdd_v*level
    let low = vdd_v*(1 - level)
    alter vt$&bit dc = $&high
    alter vtb$&bit dc = $&low
    let bit = bit + 1
  end
  op
  * carry the result across plots as text, offset so that six digits reach 0.0001 unit
  let value = i(vout)/(i(vin)/513) - 500
  set value = "$&value"
  destroy
  setplot op1
  let gain[code] = 500 + $value
  let code = code + 1
end

* report gain and steps in units
let m_units_0 = gain[0]
let m_units_32 = gain[32]
let m_units_63 = gain[63]
let steps = gain[1,63] - gain[0,62]
let step_max_lsb = maximum(steps)
let step_min_lsb = minimum(steps)
echo "m_units_0 = $&m_units_0"
echo "m_units_32 = $&m_units_32"
echo "m_units_63 = $&m_units_63"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"
.endc
.end
