sink_gain: mirror gain of the sink at trim code 32 and its trim steps

* supply, and the OTA and cascode biases from 1 uA diodes as in the bias cell
vdd vdd 0 {vdd}
ibn vdd vbn 1u
xmbn vbn vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
ibp vbp 0 1u
xmbp vbp vbp vdd vdd sg13_hv_pmos w=2u l=2u ng=1 m=1

* ideal segment current into the input, counted as 513 units
iseg vdd in 51.2u

* summing node held at half supply, steering to SUM, trim code 32
vsum sum 0 {vdd/2}
vmsb msb 0 {vdd}
vmsbb msbb 0 0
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

* mirror loop closed at the cascode gate, as in the macro
xsink vdd 0 vbn vbp in d1 d2 casg casg sum msb msbb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 sink

* Start every operating point from the trim-code-32 solution, so that it converges directly.
* The trim sweep moves only the segments' top nodes, which get no nodeset.
.include sink_gain_nodesets.spice

.control
echo "sink_gain: operating point at trim code 32"
op
wrnodev sink_gain_nodes.txt
let m_units_32 = -513*i(vsum)/51.2u
let d2_minus_d1_mv = 1000*(v(d2) - v(d1))
let d1_v = v(d1)
let vdd_v = v(vdd)
echo "m_units_32 = $&m_units_32"
echo "d1_v = $&d1_v"
echo "d2_minus_d1_mv = $&d2_minus_d1_mv"

* sweep every trim code
echo "sink_gain: trim codes 0 to 63"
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
  let value = -513*i(vsum)/51.2u - 500
  set value = "$&value"
  destroy
  setplot op1
  let gain[code] = 500 + $value
  let code = code + 1
end
let steps = gain[1,63] - gain[0,62]
let step_max_lsb = maximum(steps)
let step_min_lsb = minimum(steps)
let m_units_0 = gain[0]
let m_units_63 = gain[63]
echo "m_units_0 = $&m_units_0"
echo "m_units_63 = $&m_units_63"
echo "step_max_lsb = $&step_max_lsb"
echo "step_min_lsb = $&step_min_lsb"

* write every code's gain for the real-number model
set numdgt=12
set nobreak
print gain > sink_gain.txt
.endc
.end
