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

* bias solutions of the three corners (the static benches' nodesets), quadratic in the supply
.nodeset v(ibias)={0.7952-0.3224*(vdd-3.3)-0.1622*(vdd-3.3)**2}
.nodeset v(vbn)={0.7212-0.3509*(vdd-3.3)-0.1869*(vdd-3.3)**2}
.nodeset v(vbp)={2.3986+1.3816*(vdd-3.3)+0.2058*(vdd-3.3)**2}
.nodeset v(vgp)={2.3069+1.3202*(vdd-3.3)+0.1624*(vdd-3.3)**2}
.nodeset v(dref)={2.6584+0.6270*(vdd-3.3)-0.2378*(vdd-3.3)**2}
.nodeset v(ref_drain)={2.6597+0.6269*(vdd-3.3)-0.2369*(vdd-3.3)**2}
.nodeset v(xbias.vg)={1.6331-0.7621*(vdd-3.3)-0.3883*(vdd-3.3)**2}
.nodeset v(xbias.x)={3.2938+0.9939*(vdd-3.3)-0.0043*(vdd-3.3)**2}
.nodeset v(xbias.rc)={1.5282+1.7685*(vdd-3.3)+0.4159*(vdd-3.3)**2}
.nodeset v(xbias.sink)={0.7638-0.3354*(vdd-3.3)-0.1900*(vdd-3.3)**2}
.nodeset v(xbias.stack)={0.7209-0.3508*(vdd-3.3)-0.1871*(vdd-3.3)**2}
.nodeset v(xbias.su)={3.2980+0.9982*(vdd-3.3)-0.0013*(vdd-3.3)**2}
.nodeset v(xbias.vcp)={1.5816+0.8969*(vdd-3.3)-0.1321*(vdd-3.3)**2}

* fail an operating point that Newton does not find from the nodesets, rather than step gmin
.options gminsteps=0 srcsteps=0

.control
op
set filetype=ascii
write units.raw
.endc
.end
