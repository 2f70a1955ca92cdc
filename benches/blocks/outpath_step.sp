THEDRA output path, full-scale current steps into SUM

* supply, bias sink and reference
vdd vdd 0 {vdd}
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

* normal mode, held at the level shifters' 3.3 V level through 100 Ohm
vhigh high_source 0 {vdd}
vlow low_source 0 0
rfs fs high_source 100
rfsb fsb low_source 100
rci ci low_source 100
rcib cib high_source 100

* amplifier, feedback network and load
xamp vdd 0 vbn vbp vref inn outa outamp
xfb vdd 0 outa out sum vref fs fsb ci cib inn feedback
cload out 0 10p

* full-scale current steps into SUM: OUT falls at 2 us and rises at 12 us
isum 0 sum pwl 0 -51.2u 2u -51.2u 2.002u 51.2u 12u 51.2u 12.002u -51.2u

* start from the solutions of the three corners, fitted against the supply, so that the
* operating point converges without gmin stepping
.include ../bias_nodesets.spice
.nodeset v(xamp.tail)={0.12*vdd+2.15} v(xamp.yl)={1.81-0.36*vdd} v(xamp.gn)={1.81-0.34*vdd}
.nodeset v(xamp.xl)={1.31*vdd-2.02} v(xamp.gp)={1.45*vdd-2.19}
.nodeset v(xamp.vabp)={2.02*vdd-5.24} v(xamp.vabn)={3.92-0.72*vdd}
.nodeset v(outa)={vdd/2+1.024} v(out)={vdd/2+1.024} v(inn)={vdd/2} v(sum)={vdd/2} v(xfb.ct)={vdd/2}

.save v(out)
.control
tran 2n 22u 0 10n
wrdata outpath_step.txt v(out)
.endc
.end
