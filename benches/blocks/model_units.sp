THEDRA array units for the real-number model

* supply and bias current, 1 uA with 1 GOhm and 1 pF
vdd vdd 0 {vdd}
ibias ibias 0 1u
ribias ibias 0 1g
cibias ibias 0 1p

* bias cell; the unrolled reference below closes its gate-line loop
xbias vdd 0 ibias dref vgp vbn vbp vswl refd bias

* every line held at DREF, as its active cascode holds it
eline line 0 dref 0 1

* units, each its own pair of m = 1 devices with an ammeter on its drain
* UNITS

* bias solutions of the three corners (the static benches' nodesets), quadratic in the supply
.include ../bias_nodesets.spice

* fail an operating point that Newton does not find from the nodesets, rather than step gmin
.options gminsteps=0 srcsteps=0

.control
op
set filetype=ascii
write units.raw
.endc
.end
