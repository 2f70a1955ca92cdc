* THEDRA bias cell nodesets for the block decks
* Written by scripts/nodesets.tcl from the nodesets bench (make nodesets); do not edit.
* Each node of the bias cell at code 0, as a quadratic in the supply through the three corners.
.nodeset v(ibias)={0.7952-0.3224*(vdd-3.3)-0.1622*(vdd-3.3)**2}
.nodeset v(vgp)={2.3069+1.3203*(vdd-3.3)+0.1624*(vdd-3.3)**2}
.nodeset v(dref)={2.6548+0.6234*(vdd-3.3)-0.2403*(vdd-3.3)**2}
.nodeset v(refd)={2.6583+0.6257*(vdd-3.3)-0.2394*(vdd-3.3)**2}
.nodeset v(vbn)={0.7212-0.3509*(vdd-3.3)-0.1869*(vdd-3.3)**2}
.nodeset v(vbp)={2.3986+1.3816*(vdd-3.3)+0.2058*(vdd-3.3)**2}
.nodeset v(vswl)={0.8383+1.6900*(vdd-3.3)+0.3525*(vdd-3.3)**2}
.nodeset v(ref_drain)={2.6606+0.6292*(vdd-3.3)-0.2332*(vdd-3.3)**2}
.nodeset v(xbias.ks)={0.6691-0.3794*(vdd-3.3)-0.2220*(vdd-3.3)**2}
.nodeset v(xbias.ng)={0.7201-0.3518*(vdd-3.3)-0.1878*(vdd-3.3)**2}
.nodeset v(xbias.rc)={1.4392+0.9018*(vdd-3.3)-0.1656*(vdd-3.3)**2}
.nodeset v(xbias.sink)={0.7629-0.3439*(vdd-3.3)-0.1851*(vdd-3.3)**2}
.nodeset v(xbias.stack)={0.7209-0.3508*(vdd-3.3)-0.1871*(vdd-3.3)**2}
.nodeset v(xbias.su)={3.2980+0.9982*(vdd-3.3)-0.0013*(vdd-3.3)**2}
.nodeset v(xbias.vcp)={1.5816+0.8969*(vdd-3.3)-0.1321*(vdd-3.3)**2}
.nodeset v(xbias.vg)={1.6331-0.7621*(vdd-3.3)-0.3883*(vdd-3.3)**2}
.nodeset v(xbias.w1)={2.2814+1.2927*(vdd-3.3)+0.1688*(vdd-3.3)**2}
.nodeset v(xbias.x)={3.2938+0.9939*(vdd-3.3)-0.0043*(vdd-3.3)**2}
