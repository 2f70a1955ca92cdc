THEDRA comparator threshold at SUM for the real-number model

* supplies, bias sink and reference
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
ibias ibias 0 1u
ribias ibias 0 1g
cibias ibias 0 1p
vref vref_source 0 {vdd/2}
rvref vref vref_source 10k

* bias cell with the array's 10-unit reference, which closes its gate-line loop
xbias vdd 0 ibias dref vgp vbn vbp vswl refd bias
xref_top ref_mid vgp vdd vdd sg13_hv_pmos w=0.8u l=7u ng=1 m=10
xref_bot ref_drain vgp ref_mid vdd sg13_hv_pmos w=0.8u l=7u ng=1 m=10
xref_switch refd vswl ref_drain vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 m=10

* C_int on SUM for the whole calibration, held at the level shifters' 3.3 V level through 100 Ohm
vhigh high_source 0 {vdd}
vlow low_source 0 0
rci ci high_source 100
rcib cib low_source 100

* FS opens at 0.5 us and the comparator strobes 2 us later, as the controller times a decision
* at 1 MHz; both come from the logic through 100 Ohm and a level shifter
vfs fs_logic 0 pwl 0 {vddl} 0.5u {vddl} 0.502u 0
rfs fs_logic fs_in 100
xlfs vddl vdd 0 fs_in fs fsb lshift_up
vclk clk_logic 0 pwl 0 0 2.5u 0 2.502u {vddl}
rclk clk_logic clk_in 100
xlclk vddl vdd 0 clk_in cmpclk cmpclkb lshift_up

* amplifier, feedback network and load, comparator into its down shifter
xamp vdd 0 vbn vbp vref inn outa outamp
xfb vdd 0 outa out sum vref fs fsb ci cib inn feedback
cload out 0 10p
xcmp vdd 0 outa vref cmpclk q comparator
xlcomp vddl vdd 0 q comp lshift_down

* SUM carries the out line and the sink at code 512, so that their drains load it as in the
* macro. The comparator's kickback at the strobe reaches SUM through C_int, and the decision
* moves by several nA with a few tenths of a pF on SUM. An ammeter on each branch gives the
* residual between them.
iline vdd outl 51.2u
xota_out vdd 0 vbn vbp dref outl outg ota_n
xcasc_out vdd vgp outl outg line_drain casc_p
vline line_drain sum 0

* sink fed with the segment's 513 units, trim code 32, steered to SUM, its loop closed
iseg vdd in 51.3u
vsink sum sink_out 0
rmsb msb high_source 100
rmsbb msbb low_source 100
rt0 t0 low_source 100
rt1 t1 low_source 100
rt2 t2 low_source 100
rt3 t3 low_source 100
rt4 t4 low_source 100
rt5 t5 high_source 100
rtb0 tb0 high_source 100
rtb1 tb1 high_source 100
rtb2 tb2 high_source 100
rtb3 tb3 high_source 100
rtb4 tb4 high_source 100
rtb5 tb5 low_source 100
xsink vdd 0 vbn vbp in d1 d2 casg casg sink_out msb msbb t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 sink

* Further current into SUM for the whole run, set by the control block. In the macro the half
* step joins the out line when FS opens; holding the current through the closed phase moves
* OUTA by 0.25 mV, which is negligible beside the integration.
isum 0 sum dc 0

* Start from the solutions of the three corners, so that every operating point converges
* without gmin stepping; the comparator's output latch starts low.
.include comparator_offset_nodesets.spice

.save v(comp) i(vline) i(vsink)
.control
* A decision is high when SUM has fallen, so the bisection keeps the highest current that still
* reads high and the lowest that reads low, within 64 nA either side of the branches' residual.
* Both ends are tried first, so that a decision that never flips, or flips the wrong way, stops
* the run.
op
let residual = i(vline) - i(vsink)
set residual = "$&residual"
echo "comparator_offset: out line less sink at code 512: $residual A"
let low = -residual - 64e-9
let high = -residual + 64e-9
set low = "$&low"
set high = "$&high"
set threshold = 0.5
destroy

alter isum dc = $low
tran 2n 3.05u 0 5n
meas tran decision find v(comp) at=3u
if decision < $threshold
  echo "comparator_offset: Error: the decision is low at $low A into SUM"
  quit 1
end
destroy
alter isum dc = $high
tran 2n 3.05u 0 5n
meas tran decision find v(comp) at=3u
if decision > $threshold
  echo "comparator_offset: Error: the decision is high at $high A into SUM"
  quit 1
end
destroy

repeat 9
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alter isum dc = $middle
  tran 2n 3.05u 0 5n
  meas tran decision find v(comp) at=3u
  if decision > $threshold
    set low = "$middle"
  else
    set high = "$middle"
  end
  destroy
end

let i_offset = ($low + $high)/2 + $residual
set numdgt=9
print i_offset > comparator_offset.txt
.endc
.end
