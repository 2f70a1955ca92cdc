THEDRA array units for the real-number model

* supply and bias current, 1 uA with 1 GOhm and 1 pF
vdd vdd 0 {vdd}
ibias ibias 0 1u
ribias ibias 0 1g
cibias ibias 0 1p

* bias cell; the unrolled reference below closes its gate-line loop
xbias vdd 0 ibias dref vgp vbn vbp bias

* every line held at DREF, as its active cascode holds it
eline line 0 dref 0 1

* units, each its own pair of m = 1 devices with an ammeter on its drain
* UNITS

* bias solutions of the three corners, fitted against the supply, as in the output path bench
.nodeset v(ibias)={1.85-0.32*vdd} v(vbn)={1.87-0.35*vdd} v(vbp)={1.38*vdd-2.15}
.nodeset v(xbias.vg)={4.12-0.76*vdd} v(xbias.x)={vdd} v(xbias.rc)={1.77*vdd-4.28}
.nodeset v(vgp)={1.32*vdd-2.04} v(dref)={0.63*vdd+0.58} v(ref_drain)={0.63*vdd+0.58}

* fail an operating point that Newton does not find from the nodesets, rather than step gmin
.options gminsteps=0 srcsteps=0

.control
op
set filetype=ascii
write units.raw
.endc
.end
