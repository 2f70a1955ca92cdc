* THEDRA nodesets for the static benches
* Written by scripts/nodesets.tcl from the nodesets bench (make nodesets_ff_cold); do not edit.
* Each node takes its settled voltage from a supply ramp in the run folder ff_hot_temp_-40.0,
* in the state that msb_on and ci_on select. A node of one bit follows that bit's
* b<N>_on, and every other node is interpolated on the lower nine bits (lower).
* State 512 is the calibration's closed phase with the CI nodes of state 511.
* Its line on the bias cell's removed capacitor CV was deleted by hand, because make
* nodesets_ff_cold stops with the present cells (design notes).
.nodeset v(amp_d)={ci_on ? 1.7999 : msb_on ? (1.7999 + 0.92092*lower/511) : (0.88189 + 0.9164*lower/511)}
.nodeset v(amp_l)={ci_on ? 1.7999 : msb_on ? (1.7999 + 0.92092*lower/511) : (0.88189 + 0.9164*lower/511)}
.nodeset v(b0)={ci_on ? 4.66625e-09 : msb_on ? (b0_on ? 1.32 : 4.66625e-09) : (b0_on ? 1.32 : 4.70145e-09)}
.nodeset v(b1)={ci_on ? 4.66628e-09 : msb_on ? (b1_on ? 1.32 : 4.66628e-09) : (b1_on ? 1.32 : 4.70099e-09)}
.nodeset v(b2)={ci_on ? 4.66654e-09 : msb_on ? (b2_on ? 1.32 : 4.66654e-09) : (b2_on ? 1.32 : 4.70008e-09)}
.nodeset v(b3)={ci_on ? 4.6677e-09 : msb_on ? (b3_on ? 1.32 : 4.6677e-09) : (b3_on ? 1.32 : 4.69835e-09)}
.nodeset v(b4)={ci_on ? 4.67065e-09 : msb_on ? (b4_on ? 1.32 : 4.67065e-09) : (b4_on ? 1.32 : 4.69443e-09)}
.nodeset v(b5)={ci_on ? 4.67804e-09 : msb_on ? (b5_on ? 1.32 : 4.67804e-09) : (b5_on ? 1.32 : 4.68686e-09)}
.nodeset v(b6)={ci_on ? 4.69036e-09 : msb_on ? (b6_on ? 1.32 : 4.69036e-09) : (b6_on ? 1.32 : 4.67537e-09)}
.nodeset v(b7)={ci_on ? 4.70138e-09 : msb_on ? (b7_on ? 1.32 : 4.70138e-09) : (b7_on ? 1.32 : 4.66385e-09)}
.nodeset v(b8)={ci_on ? 4.70716e-09 : msb_on ? (b8_on ? 1.32 : 4.70716e-09) : (b8_on ? 1.32 : 4.65931e-09)}
.nodeset v(ci)={ci_on ? 1.32 : msb_on ? (4.64253e-09 + 2.214e-11*lower/511) : (4.69818e-09 + -5.565e-11*lower/511)}
.nodeset v(cmpclk)={ci_on ? 4.66458e-09 : msb_on ? (4.66458e-09 + -4.37e-12*lower/511) : (4.70517e-09 + -7.103e-11*lower/511)}
.nodeset v(comp)={ci_on ? 5.61968e-08 : msb_on ? (5.61968e-08 + -1.554e-10*lower/511) : (5.55581e-08 + 2.9083e-09*lower/511)}
.nodeset v(dmpg_d)={ci_on ? 2.27042 : msb_on ? (2.27042 + -0.29344*lower/511) : (2.27042 + -0.29344*lower/511)}
.nodeset v(dmpg_l)={ci_on ? 2.27042 : msb_on ? (2.27042 + -0.29344*lower/511) : (2.27042 + -0.29344*lower/511)}
.nodeset v(fs)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(hs)={ci_on ? 4.66513e-09 : msb_on ? (4.66513e-09 + -1.88e-12*lower/511) : (4.70205e-09 + -5.999e-11*lower/511)}
.nodeset v(ibias)={ci_on ? 0.784628 : msb_on ? (0.784628 + 0*lower/511) : (0.784628 + 0*lower/511)}
.nodeset v(mirg_d)={ci_on ? 1.29868 : msb_on ? (1.29868 + 0.0003*lower/511) : (1.29267 + 0*lower/511)}
.nodeset v(mirg_l)={ci_on ? 1.29868 : msb_on ? (1.29868 + 0.0003*lower/511) : (1.29267 + 0*lower/511)}
.nodeset v(msb)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (4.68861e-09 + -3.401e-11*lower/511)}
.nodeset v(out)={ci_on ? 1.7999 : msb_on ? (1.7999 + 0.91298*lower/511) : (0.885347 + 0.912953*lower/511)}
.nodeset v(outg_d)={ci_on ? 1.96762 : msb_on ? (1.96762 + 0.34219*lower/511) : (1.96741 + 0.34223*lower/511)}
.nodeset v(outg_l)={ci_on ? 1.96762 : msb_on ? (1.96762 + 0.34219*lower/511) : (1.96741 + 0.34223*lower/511)}
.nodeset v(segg_d)={ci_on ? 1.9728 : msb_on ? (1.9728 + 0*lower/511) : (1.9728 + 0*lower/511)}
.nodeset v(segg_l)={ci_on ? 1.9728 : msb_on ? (1.9728 + 0*lower/511) : (1.9728 + 0*lower/511)}
.nodeset v(t0)={ci_on ? 4.66199e-09 : msb_on ? (4.66199e-09 + -1.61e-11*lower/511) : (4.6877e-09 + -1.626e-11*lower/511)}
.nodeset v(t1)={ci_on ? 4.66283e-09 : msb_on ? (4.66283e-09 + -1.911e-11*lower/511) : (4.71138e-09 + -6.8e-11*lower/511)}
.nodeset v(t2)={ci_on ? 4.66246e-09 : msb_on ? (4.66246e-09 + -3.027e-11*lower/511) : (4.72437e-09 + -8.551e-11*lower/511)}
.nodeset v(t3)={ci_on ? 4.66387e-09 : msb_on ? (4.66387e-09 + -8.16e-12*lower/511) : (4.70256e-09 + -5.342e-11*lower/511)}
.nodeset v(t4)={ci_on ? 4.66512e-09 : msb_on ? (4.66512e-09 + -8.01e-12*lower/511) : (4.6931e-09 + -2.896e-11*lower/511)}
.nodeset v(t5)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(vgp_d)={ci_on ? 2.63989 : msb_on ? (2.63989 + 0*lower/511) : (2.63989 + 0*lower/511)}
.nodeset v(vgp_l)={ci_on ? 2.63989 : msb_on ? (2.63989 + 0*lower/511) : (2.63989 + 0*lower/511)}
.nodeset v(vref)={ci_on ? 1.8 : msb_on ? (1.8 + 0*lower/511) : (1.8 + 0*lower/511)}
.nodeset v(xanalog.b0h)={ci_on ? 8.36817e-09 : msb_on ? (b0_on ? 3.6 : 8.36817e-09) : (b0_on ? 3.6 : -7.58184e-10)}
.nodeset v(xanalog.b0hb)={ci_on ? 3.6 : msb_on ? (b0_on ? 7.05999e-09 : 3.6) : (b0_on ? 8.00322e-09 : 3.6)}
.nodeset v(xanalog.b1h)={ci_on ? 1.18283e-08 : msb_on ? (b1_on ? 3.6 : 1.18283e-08) : (b1_on ? 3.6 : -4.0322e-09)}
.nodeset v(xanalog.b1hb)={ci_on ? 3.6 : msb_on ? (b1_on ? 9.5456e-09 : 3.6) : (b1_on ? 1.39033e-08 : 3.6)}
.nodeset v(xanalog.b2h)={ci_on ? 1.8471e-08 : msb_on ? (b2_on ? 3.6 : 1.8471e-08) : (b2_on ? 3.6 : -1.03815e-08)}
.nodeset v(xanalog.b2hb)={ci_on ? 3.6 : msb_on ? (b2_on ? 1.44992e-08 : 3.6) : (b2_on ? 2.47554e-08 : 3.6)}
.nodeset v(xanalog.b3h)={ci_on ? 3.05435e-08 : msb_on ? (b3_on ? 3.6 : 3.05435e-08) : (b3_on ? 3.6 : -2.2202e-08)}
.nodeset v(xanalog.b3hb)={ci_on ? 3.6 : msb_on ? (b3_on ? 2.40371e-08 : 3.6) : (b3_on ? 4.3822e-08 : 3.6)}
.nodeset v(xanalog.b4h)={ci_on ? 4.96848e-08 : msb_on ? (b4_on ? 3.6 : 4.96848e-08) : (b4_on ? 3.6 : -4.189e-08)}
.nodeset v(xanalog.b4hb)={ci_on ? 3.6 : msb_on ? (b4_on ? 3.96205e-08 : 3.6) : (b4_on ? 7.65252e-08 : 3.6)}
.nodeset v(xanalog.b5h)={ci_on ? 7.00159e-08 : msb_on ? (b5_on ? 3.6 : 7.00159e-08) : (b5_on ? 3.6 : -6.57622e-08)}
.nodeset v(xanalog.b5hb)={ci_on ? 3.6 : msb_on ? (b5_on ? 5.9142e-08 : 3.6) : (b5_on ? 1.15352e-07 : 3.6)}
.nodeset v(xanalog.b6h)={ci_on ? 6.97502e-08 : msb_on ? (b6_on ? 3.6 : 6.97502e-08) : (b6_on ? 3.6 : -7.2171e-08)}
.nodeset v(xanalog.b6hb)={ci_on ? 3.6 : msb_on ? (b6_on ? 6.58674e-08 : 3.6) : (b6_on ? 1.28497e-07 : 3.6)}
.nodeset v(xanalog.b7h)={ci_on ? 4.5263e-08 : msb_on ? (b7_on ? 3.6 : 4.5263e-08) : (b7_on ? 3.6 : -4.72368e-08)}
.nodeset v(xanalog.b7hb)={ci_on ? 3.6 : msb_on ? (b7_on ? 4.56481e-08 : 3.6) : (b7_on ? 8.70668e-08 : 3.6)}
.nodeset v(xanalog.b8h)={ci_on ? 3.40735e-08 : msb_on ? (b8_on ? 3.6 : 3.40735e-08) : (b8_on ? 3.6 : -3.07927e-08)}
.nodeset v(xanalog.b8hb)={ci_on ? 3.6 : msb_on ? (b8_on ? 3.13217e-08 : 3.6) : (b8_on ? 5.98261e-08 : 3.6)}
.nodeset v(xanalog.cih)={ci_on ? 3.6 : msb_on ? (2.37148e-09 + 4.12222e-09*lower/511) : (1.27907e-09 + 1.09241e-09*lower/511)}
.nodeset v(xanalog.cihb)={ci_on ? -2.20323e-08 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.clkh)={ci_on ? 1.30638e-08 : msb_on ? (1.30638e-08 + -2.7065e-09*lower/511) : (-4.97595e-09 + 2.52774e-08*lower/511)}
.nodeset v(xanalog.clkhb)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.comph)={ci_on ? 1.61596e-08 : msb_on ? (1.61596e-08 + 1.9963e-09*lower/511) : (-4.93014e-09 + 3.98715e-08*lower/511)}
.nodeset v(xanalog.d1)={ci_on ? 0.394261 : msb_on ? (0.394261 + 0*lower/511) : (0.394261 + 0*lower/511)}
.nodeset v(xanalog.d2)={ci_on ? 0.394589 : msb_on ? (0.394589 + -1e-06*lower/511) : (0.39459 + 0*lower/511)}
.nodeset v(xanalog.dmpl)={ci_on ? 3.04213 : msb_on ? (3.04213 + 0.00017*lower/511) : (3.04213 + 0.00017*lower/511)}
.nodeset v(xanalog.dref)={ci_on ? 3.04296 : msb_on ? (3.04296 + 0*lower/511) : (3.04296 + 0*lower/511)}
.nodeset v(xanalog.fsh)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.fshb)={ci_on ? -1.44883e-08 : msb_on ? (-1.44883e-08 + 8.9e-12*lower/511) : (-2.80111e-09 + 9.70169e-09*lower/511)}
.nodeset v(xanalog.hsh)={ci_on ? 5.41512e-09 : msb_on ? (5.41512e-09 + 2.67489e-09*lower/511) : (9.67997e-10 + 1.14473e-08*lower/511)}
.nodeset v(xanalog.hshb)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.inn)={ci_on ? 1.80009 : msb_on ? (1.80009 + -6e-05*lower/511) : (1.80017 + -8e-05*lower/511)}
.nodeset v(xanalog.mirin)={ci_on ? 0.891848 : msb_on ? (0.891848 + 0*lower/511) : (0.891848 + 0*lower/511)}
.nodeset v(xanalog.msbh)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (5.68495e-09 + -2.61905e-08*lower/511)}
.nodeset v(xanalog.msbhb)={ci_on ? -1.75053e-08 : msb_on ? (-1.75053e-08 + 3.57919e-08*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.outl)={ci_on ? 3.04231 : msb_on ? (3.04231 + -0.00021*lower/511) : (3.04231 + -0.00021*lower/511)}
.nodeset v(xanalog.segd)={ci_on ? 3.0423 : msb_on ? (3.0423 + 0*lower/511) : (3.0423 + 0*lower/511)}
.nodeset v(xanalog.sum)={ci_on ? 1.80009 : msb_on ? (1.80009 + -0.03273*lower/511) : (1.83338 + -0.03323*lower/511)}
.nodeset v(xanalog.t0h)={ci_on ? -8.30517e-09 : msb_on ? (-8.30517e-09 + 4.91645e-09*lower/511) : (1.27696e-08 + -2.44167e-08*lower/511)}
.nodeset v(xanalog.t0hb)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.t1h)={ci_on ? 7.3056e-09 : msb_on ? (7.3056e-09 + -1.43135e-08*lower/511) : (1.18521e-08 + 1.828e-09*lower/511)}
.nodeset v(xanalog.t1hb)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.t2h)={ci_on ? 5.56337e-09 : msb_on ? (5.56337e-09 + -2.59551e-08*lower/511) : (2.59955e-08 + -2.02788e-08*lower/511)}
.nodeset v(xanalog.t2hb)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.t3h)={ci_on ? 8.69165e-09 : msb_on ? (8.69165e-09 + -9.31511e-09*lower/511) : (6.27068e-09 + 6.43452e-09*lower/511)}
.nodeset v(xanalog.t3hb)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.t4h)={ci_on ? 2.80734e-09 : msb_on ? (2.80734e-09 + 2.67626e-09*lower/511) : (1.95213e-09 + 4.74043e-09*lower/511)}
.nodeset v(xanalog.t4hb)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.t5h)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.t5hb)={ci_on ? -1.5786e-08 : msb_on ? (-1.5786e-08 + 2.67307e-08*lower/511) : (3.36354e-08 + -9.03785e-08*lower/511)}
.nodeset v(xanalog.vbn)={ci_on ? 0.712994 : msb_on ? (0.712994 + 0*lower/511) : (0.712994 + 0*lower/511)}
.nodeset v(xanalog.vbp)={ci_on ? 2.71621 : msb_on ? (2.71621 + 0*lower/511) : (2.71621 + 0*lower/511)}
.nodeset v(xanalog.xamp.an1)={ci_on ? 0.655788 : msb_on ? (0.655788 + 0*lower/511) : (0.655788 + 0*lower/511)}
.nodeset v(xanalog.xamp.ap1)={ci_on ? 2.89307 : msb_on ? (2.89307 + 0*lower/511) : (2.89307 + 0*lower/511)}
.nodeset v(xanalog.xamp.fl)={ci_on ? 0.168856 : msb_on ? (0.168856 + 1.4e-05*lower/511) : (0.168834 + 2.2e-05*lower/511)}
.nodeset v(xanalog.xamp.fr)={ci_on ? 0.169365 : msb_on ? (0.169365 + -0.000403*lower/511) : (0.170179 + -0.000813*lower/511)}
.nodeset v(xanalog.xamp.gd)={ci_on ? 2.87713 : msb_on ? (2.87713 + -0.10559*lower/511) : (2.93309 + -0.05578*lower/511)}
.nodeset v(xanalog.xamp.gn)={ci_on ? 0.679111 : msb_on ? (0.679111 + -0.03884*lower/511) : (0.763591 + -0.084357*lower/511)}
.nodeset v(xanalog.xamp.gp)={ci_on ? 2.87713 : msb_on ? (2.87713 + -0.10559*lower/511) : (2.93309 + -0.05578*lower/511)}
.nodeset v(xanalog.xamp.tail)={ci_on ? 2.68734 : msb_on ? (2.68734 + -3e-05*lower/511) : (2.68738 + -4e-05*lower/511)}
.nodeset v(xanalog.xamp.tl)={ci_on ? 3.39808 : msb_on ? (3.39808 + -2e-05*lower/511) : (3.39811 + -3e-05*lower/511)}
.nodeset v(xanalog.xamp.tr)={ci_on ? 3.39843 : msb_on ? (3.39843 + -0.00019*lower/511) : (3.39856 + -0.00013*lower/511)}
.nodeset v(xanalog.xamp.vabn)={ci_on ? 1.51892 : msb_on ? (1.51892 + 0*lower/511) : (1.51892 + 0*lower/511)}
.nodeset v(xanalog.xamp.vabp)={ci_on ? 1.73573 : msb_on ? (1.73573 + 0*lower/511) : (1.73573 + 0*lower/511)}
.nodeset v(xanalog.xamp.vcn)={ci_on ? 0.928136 : msb_on ? (0.928136 + 0*lower/511) : (0.928136 + 0*lower/511)}
.nodeset v(xanalog.xamp.vcp)={ci_on ? 2.45971 : msb_on ? (2.45971 + 0*lower/511) : (2.45971 + 0*lower/511)}
.nodeset v(xanalog.xamp.xcc1.1)={ci_on ? 1.7999 : msb_on ? (1.7999 + 0.92092*lower/511) : (0.88189 + 0.9164*lower/511)}
.nodeset v(xanalog.xamp.xcc2.1)={ci_on ? 1.7999 : msb_on ? (1.7999 + 0.92092*lower/511) : (0.88189 + 0.9164*lower/511)}
.nodeset v(xanalog.xamp.xcd.1)={ci_on ? 2.87713 : msb_on ? (2.87713 + -0.10559*lower/511) : (2.93309 + -0.05578*lower/511)}
.nodeset v(xanalog.xamp.xl)={ci_on ? 2.63427 : msb_on ? (2.63427 + 5e-05*lower/511) : (2.6342 + 7e-05*lower/511)}
.nodeset v(xanalog.xamp.xrd.dt)={ci_on ? 0 : msb_on ? (0 + 0*lower/511) : (0 + 0*lower/511)}
.nodeset v(xanalog.xamp.yl)={ci_on ? 0.632966 : msb_on ? (0.632966 + 1.7e-05*lower/511) : (0.632938 + 2.7e-05*lower/511)}
.nodeset v(xanalog.xarray.bit0)={ci_on ? 3.04305 : msb_on ? (b0_on ? 3.04305 : 3.04305) : (b0_on ? 3.04305 : 3.04305)}
.nodeset v(xanalog.xarray.bit1)={ci_on ? 3.04305 : msb_on ? (b1_on ? 3.04305 : 3.04305) : (b1_on ? 3.04305 : 3.04305)}
.nodeset v(xanalog.xarray.bit2)={ci_on ? 3.04305 : msb_on ? (b2_on ? 3.04305 : 3.04305) : (b2_on ? 3.04305 : 3.04305)}
.nodeset v(xanalog.xarray.bit3)={ci_on ? 3.04305 : msb_on ? (b3_on ? 3.04305 : 3.04305) : (b3_on ? 3.04305 : 3.04305)}
.nodeset v(xanalog.xarray.bit4)={ci_on ? 3.04305 : msb_on ? (b4_on ? 3.04305 : 3.04305) : (b4_on ? 3.04305 : 3.04305)}
.nodeset v(xanalog.xarray.bit5)={ci_on ? 3.04305 : msb_on ? (b5_on ? 3.04305 : 3.04305) : (b5_on ? 3.04305 : 3.04305)}
.nodeset v(xanalog.xarray.bit6)={ci_on ? 3.04305 : msb_on ? (b6_on ? 3.04305 : 3.04305) : (b6_on ? 3.04305 : 3.04305)}
.nodeset v(xanalog.xarray.bit7)={ci_on ? 3.04305 : msb_on ? (b7_on ? 3.04305 : 3.04305) : (b7_on ? 3.04305 : 3.04305)}
.nodeset v(xanalog.xarray.bit8)={ci_on ? 3.04305 : msb_on ? (b8_on ? 3.04305 : 3.04305) : (b8_on ? 3.04305 : 3.04305)}
.nodeset v(xanalog.xarray.half)={ci_on ? 3.04223 : msb_on ? (3.04223 + 0.00017*lower/511) : (3.04223 + 0.00017*lower/511)}
.nodeset v(xanalog.xarray.half_0)={ci_on ? 3.59344 : msb_on ? (3.59344 + 0*lower/511) : (3.59344 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_1)={ci_on ? 3.58662 : msb_on ? (3.58662 + 0*lower/511) : (3.58662 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_10)={ci_on ? 3.50551 : msb_on ? (3.50551 + 0*lower/511) : (3.50551 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_11)={ci_on ? 3.49202 : msb_on ? (3.49202 + 0*lower/511) : (3.49202 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_12)={ci_on ? 3.47629 : msb_on ? (3.47629 + 0*lower/511) : (3.47629 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_13)={ci_on ? 3.45681 : msb_on ? (3.45681 + 0*lower/511) : (3.45681 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_14)={ci_on ? 3.42933 : msb_on ? (3.42933 + 0*lower/511) : (3.42933 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_2)={ci_on ? 3.57953 : msb_on ? (3.57953 + 0*lower/511) : (3.57953 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_3)={ci_on ? 3.57212 : msb_on ? (3.57212 + 0*lower/511) : (3.57212 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_4)={ci_on ? 3.56435 : msb_on ? (3.56435 + 0*lower/511) : (3.56435 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_5)={ci_on ? 3.55616 : msb_on ? (3.55616 + 0*lower/511) : (3.55616 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_6)={ci_on ? 3.54748 : msb_on ? (3.54748 + 0*lower/511) : (3.54748 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_7)={ci_on ? 3.53823 : msb_on ? (3.53823 + 0*lower/511) : (3.53823 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_8)={ci_on ? 3.52828 : msb_on ? (3.52828 + 0*lower/511) : (3.52828 + 0*lower/511)}
.nodeset v(xanalog.xarray.half_9)={ci_on ? 3.51746 : msb_on ? (3.51746 + 0*lower/511) : (3.51746 + 0*lower/511)}
.nodeset v(xanalog.xarray.mf_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.mr_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms0_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms10_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms11_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms12_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms13_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms14_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms15_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms1_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms2_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms3_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms4_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms5_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms6_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms7_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms8_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.ms9_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xarray.mu0_mid)={ci_on ? 3.53879 : msb_on ? (b0_on ? 3.53879 : 3.53879) : (b0_on ? 3.53879 : 3.53879)}
.nodeset v(xanalog.xarray.mu1_mid)={ci_on ? 3.53879 : msb_on ? (b1_on ? 3.53879 : 3.53879) : (b1_on ? 3.53879 : 3.53879)}
.nodeset v(xanalog.xarray.mu2_mid)={ci_on ? 3.53879 : msb_on ? (b2_on ? 3.53879 : 3.53879) : (b2_on ? 3.53879 : 3.53879)}
.nodeset v(xanalog.xarray.mu3_mid)={ci_on ? 3.53879 : msb_on ? (b3_on ? 3.53879 : 3.53879) : (b3_on ? 3.53879 : 3.53879)}
.nodeset v(xanalog.xarray.mu4_mid)={ci_on ? 3.53879 : msb_on ? (b4_on ? 3.53879 : 3.53879) : (b4_on ? 3.53879 : 3.53879)}
.nodeset v(xanalog.xarray.mu5_mid)={ci_on ? 3.53879 : msb_on ? (b5_on ? 3.53879 : 3.53879) : (b5_on ? 3.53879 : 3.53879)}
.nodeset v(xanalog.xarray.mu6_mid)={ci_on ? 3.53879 : msb_on ? (b6_on ? 3.53879 : 3.53879) : (b6_on ? 3.53879 : 3.53879)}
.nodeset v(xanalog.xarray.mu7_mid)={ci_on ? 3.53879 : msb_on ? (b7_on ? 3.53879 : 3.53879) : (b7_on ? 3.53879 : 3.53879)}
.nodeset v(xanalog.xarray.mu8_mid)={ci_on ? 3.53879 : msb_on ? (b8_on ? 3.53879 : 3.53879) : (b8_on ? 3.53879 : 3.53879)}
.nodeset v(xanalog.xarray.ref_drain)={ci_on ? 3.04371 : msb_on ? (3.04371 + 0*lower/511) : (3.04371 + 0*lower/511)}
.nodeset v(xanalog.xarray.seg_drain)={ci_on ? 3.04305 : msb_on ? (3.04305 + 0*lower/511) : (3.04305 + 0*lower/511)}
.nodeset v(xanalog.xbias.rc)={ci_on ? 1.8624 : msb_on ? (1.8624 + 0*lower/511) : (1.8624 + 0*lower/511)}
.nodeset v(xanalog.xbias.sink)={ci_on ? 0.759893 : msb_on ? (0.759893 + 0*lower/511) : (0.759893 + 0*lower/511)}
.nodeset v(xanalog.xbias.stack)={ci_on ? 0.712779 : msb_on ? (0.712779 + 0*lower/511) : (0.712779 + 0*lower/511)}
.nodeset v(xanalog.xbias.su)={ci_on ? 3.5984 : msb_on ? (3.5984 + 0*lower/511) : (3.5984 + 0*lower/511)}
.nodeset v(xanalog.xbias.vcp)={ci_on ? 2.02082 : msb_on ? (2.02082 + 0*lower/511) : (2.02082 + 0*lower/511)}
.nodeset v(xanalog.xbias.vg)={ci_on ? 1.6009 : msb_on ? (1.6009 + 0*lower/511) : (1.6009 + 0*lower/511)}
.nodeset v(xanalog.xbias.x)={ci_on ? 3.59518 : msb_on ? (3.59518 + 0*lower/511) : (3.59518 + 0*lower/511)}
.nodeset v(xanalog.xbias.xcc.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xbias.xcg.1)={ci_on ? 1.6009 : msb_on ? (1.6009 + 0*lower/511) : (1.6009 + 0*lower/511)}
.nodeset v(xanalog.xbias.xci.1)={ci_on ? 0.784628 : msb_on ? (0.784628 + 0*lower/511) : (0.784628 + 0*lower/511)}
.nodeset v(xanalog.xbias.xck.1)={ci_on ? 0.759893 : msb_on ? (0.759893 + 0*lower/511) : (0.759893 + 0*lower/511)}
.nodeset v(xanalog.xbias.xcx.1)={ci_on ? 3.59518 : msb_on ? (3.59518 + 0*lower/511) : (3.59518 + 0*lower/511)}
.nodeset v(xanalog.xcasc_dmp.dummy_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xcasc_out.dummy_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xcasc_seg.dummy_mid)={ci_on ? 3.53879 : msb_on ? (3.53879 + 0*lower/511) : (3.53879 + 0*lower/511)}
.nodeset v(xanalog.xcmp.om)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xcmp.omb)={ci_on ? -4.28751e-10 : msb_on ? (-4.28751e-10 + 4.26297e-09*lower/511) : (-1.14552e-08 + 3.60407e-08*lower/511)}
.nodeset v(xanalog.xcmp.op)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xcmp.opb)={ci_on ? -8.67135e-11 : msb_on ? (-8.67135e-11 + 4.6996e-09*lower/511) : (-1.39041e-08 + 4.19016e-08*lower/511)}
.nodeset v(xanalog.xcmp.qb)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xcmp.rn)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xcmp.s1)={ci_on ? 7.31862e-09 : msb_on ? (7.31862e-09 + 4.6423e-10*lower/511) : (-3.19055e-09 + 2.68663e-08*lower/511)}
.nodeset v(xanalog.xcmp.s2)={ci_on ? 2.8852 : msb_on ? (2.8852 + 0*lower/511) : (2.8852 + 0*lower/511)}
.nodeset v(xanalog.xcmp.sn)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xcmp.tl)={ci_on ? 1.29005 : msb_on ? (1.29005 + 0.71797*lower/511) : (1.22641 + 0.05895*lower/511)}
.nodeset v(xanalog.xcmp.xn)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xcmp.xp)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xfb.ct)={ci_on ? 1.80009 : msb_on ? (1.8 + 0*lower/511) : (1.8 + 0*lower/511)}
.nodeset v(xanalog.xfb.rx)={ci_on ? 1.80009 : msb_on ? (1.80009 + -6e-05*lower/511) : (1.80017 + -8e-05*lower/511)}
.nodeset v(xanalog.xfb.xcf.1)={ci_on ? 1.7999 : msb_on ? (1.7999 + 0.91298*lower/511) : (0.885347 + 0.912953*lower/511)}
.nodeset v(xanalog.xfb.xcint.1)={ci_on ? 1.80009 : msb_on ? (1.8 + 0*lower/511) : (1.8 + 0*lower/511)}
.nodeset v(xanalog.xfb.xrf.dt)={ci_on ? 0 : msb_on ? (0 + 0*lower/511) : (0 + 0*lower/511)}
.nodeset v(xanalog.xlb0.in_bar)={ci_on ? 1.32 : msb_on ? (b0_on ? 5.67533e-08 : 1.32) : (b0_on ? 5.50778e-08 : 1.32)}
.nodeset v(xanalog.xlb0.latch)={ci_on ? 8.54137e-09 : msb_on ? (b0_on ? 3.6 : 8.54137e-09) : (b0_on ? 3.6 : -8.93241e-09)}
.nodeset v(xanalog.xlb0.latch_bar)={ci_on ? 3.6 : msb_on ? (b0_on ? 2.22185e-08 : 3.6) : (b0_on ? 4.57399e-08 : 3.6)}
.nodeset v(xanalog.xlb0.xcd.1)={ci_on ? 8.54164e-09 : msb_on ? (b0_on ? 3.6 : 8.54164e-09) : (b0_on ? 3.6 : -8.93279e-09)}
.nodeset v(xanalog.xlb0.xcu.1)={ci_on ? 3.6 : msb_on ? (b0_on ? 3.6 : 3.6) : (b0_on ? 3.6 : 3.6)}
.nodeset v(xanalog.xlb1.in_bar)={ci_on ? 1.32 : msb_on ? (b1_on ? 5.67573e-08 : 1.32) : (b1_on ? 5.5363e-08 : 1.32)}
.nodeset v(xanalog.xlb1.latch)={ci_on ? 8.5698e-09 : msb_on ? (b1_on ? 3.6 : 8.5698e-09) : (b1_on ? 3.6 : -8.90209e-09)}
.nodeset v(xanalog.xlb1.latch_bar)={ci_on ? 3.6 : msb_on ? (b1_on ? 2.22116e-08 : 3.6) : (b1_on ? 4.57457e-08 : 3.6)}
.nodeset v(xanalog.xlb1.xcd.1)={ci_on ? 8.57008e-09 : msb_on ? (b1_on ? 3.6 : 8.57008e-09) : (b1_on ? 3.6 : -8.90247e-09)}
.nodeset v(xanalog.xlb1.xcu.1)={ci_on ? 3.6 : msb_on ? (b1_on ? 3.6 : 3.6) : (b1_on ? 3.6 : 3.6)}
.nodeset v(xanalog.xlb2.in_bar)={ci_on ? 1.32 : msb_on ? (b2_on ? 5.66636e-08 : 1.32) : (b2_on ? 5.60827e-08 : 1.32)}
.nodeset v(xanalog.xlb2.latch)={ci_on ? 8.62318e-09 : msb_on ? (b2_on ? 3.6 : 8.62318e-09) : (b2_on ? 3.6 : -8.85149e-09)}
.nodeset v(xanalog.xlb2.latch_bar)={ci_on ? 3.6 : msb_on ? (b2_on ? 2.21873e-08 : 3.6) : (b2_on ? 4.58118e-08 : 3.6)}
.nodeset v(xanalog.xlb2.xcd.1)={ci_on ? 8.62347e-09 : msb_on ? (b2_on ? 3.6 : 8.62347e-09) : (b2_on ? 3.6 : -8.85186e-09)}
.nodeset v(xanalog.xlb2.xcu.1)={ci_on ? 3.6 : msb_on ? (b2_on ? 3.6 : 3.6) : (b2_on ? 3.6 : 3.6)}
.nodeset v(xanalog.xlb3.in_bar)={ci_on ? 1.32 : msb_on ? (b3_on ? 5.62385e-08 : 1.32) : (b3_on ? 5.7215e-08 : 1.32)}
.nodeset v(xanalog.xlb3.latch)={ci_on ? 8.71785e-09 : msb_on ? (b3_on ? 3.6 : 8.71785e-09) : (b3_on ? 3.6 : -8.78293e-09)}
.nodeset v(xanalog.xlb3.latch_bar)={ci_on ? 3.6 : msb_on ? (b3_on ? 2.21006e-08 : 3.6) : (b3_on ? 4.59896e-08 : 3.6)}
.nodeset v(xanalog.xlb3.xcd.1)={ci_on ? 8.71816e-09 : msb_on ? (b3_on ? 3.6 : 8.71816e-09) : (b3_on ? 3.6 : -8.7833e-09)}
.nodeset v(xanalog.xlb3.xcu.1)={ci_on ? 3.6 : msb_on ? (b3_on ? 3.6 : 3.6) : (b3_on ? 3.6 : 3.6)}
.nodeset v(xanalog.xlb4.in_bar)={ci_on ? 1.32 : msb_on ? (b4_on ? 5.57884e-08 : 1.32) : (b4_on ? 5.70134e-08 : 1.32)}
.nodeset v(xanalog.xlb4.latch)={ci_on ? 8.87352e-09 : msb_on ? (b4_on ? 3.6 : 8.87352e-09) : (b4_on ? 3.6 : -8.73538e-09)}
.nodeset v(xanalog.xlb4.latch_bar)={ci_on ? 3.6 : msb_on ? (b4_on ? 2.19728e-08 : 3.6) : (b4_on ? 4.60488e-08 : 3.6)}
.nodeset v(xanalog.xlb4.xcd.1)={ci_on ? 8.87384e-09 : msb_on ? (b4_on ? 3.6 : 8.87384e-09) : (b4_on ? 3.6 : -8.73575e-09)}
.nodeset v(xanalog.xlb4.xcu.1)={ci_on ? 3.6 : msb_on ? (b4_on ? 3.6 : 3.6) : (b4_on ? 3.6 : 3.6)}
.nodeset v(xanalog.xlb5.in_bar)={ci_on ? 1.32 : msb_on ? (b5_on ? 5.67268e-08 : 1.32) : (b5_on ? 5.56553e-08 : 1.32)}
.nodeset v(xanalog.xlb5.latch)={ci_on ? 9.14121e-09 : msb_on ? (b5_on ? 3.6 : 9.14121e-09) : (b5_on ? 3.6 : -8.79903e-09)}
.nodeset v(xanalog.xlb5.latch_bar)={ci_on ? 3.6 : msb_on ? (b5_on ? 2.21417e-08 : 3.6) : (b5_on ? 4.58459e-08 : 3.6)}
.nodeset v(xanalog.xlb5.xcd.1)={ci_on ? 9.14154e-09 : msb_on ? (b5_on ? 3.6 : 9.14154e-09) : (b5_on ? 3.6 : -8.7994e-09)}
.nodeset v(xanalog.xlb5.xcu.1)={ci_on ? 3.6 : msb_on ? (b5_on ? 3.6 : 3.6) : (b5_on ? 3.6 : 3.6)}
.nodeset v(xanalog.xlb6.in_bar)={ci_on ? 1.32 : msb_on ? (b6_on ? 5.61419e-08 : 1.32) : (b6_on ? 5.70191e-08 : 1.32)}
.nodeset v(xanalog.xlb6.latch)={ci_on ? 9.59801e-09 : msb_on ? (b6_on ? 3.6 : 9.59801e-09) : (b6_on ? 3.6 : -9.08052e-09)}
.nodeset v(xanalog.xlb6.latch_bar)={ci_on ? 3.6 : msb_on ? (b6_on ? 2.22882e-08 : 3.6) : (b6_on ? 4.663e-08 : 3.6)}
.nodeset v(xanalog.xlb6.xcd.1)={ci_on ? 9.59836e-09 : msb_on ? (b6_on ? 3.6 : 9.59836e-09) : (b6_on ? 3.6 : -9.0809e-09)}
.nodeset v(xanalog.xlb6.xcu.1)={ci_on ? 3.6 : msb_on ? (b6_on ? 3.6 : 3.6) : (b6_on ? 3.6 : 3.6)}
.nodeset v(xanalog.xlb7.in_bar)={ci_on ? 1.32 : msb_on ? (b7_on ? 5.65584e-08 : 1.32) : (b7_on ? 5.73159e-08 : 1.32)}
.nodeset v(xanalog.xlb7.latch)={ci_on ? 1.01904e-08 : msb_on ? (b7_on ? 3.6 : 1.01904e-08) : (b7_on ? 3.6 : -9.59597e-09)}
.nodeset v(xanalog.xlb7.latch_bar)={ci_on ? 3.6 : msb_on ? (b7_on ? 2.27846e-08 : 3.6) : (b7_on ? 4.75511e-08 : 3.6)}
.nodeset v(xanalog.xlb7.xcd.1)={ci_on ? 1.01908e-08 : msb_on ? (b7_on ? 3.6 : 1.01908e-08) : (b7_on ? 3.6 : -9.59636e-09)}
.nodeset v(xanalog.xlb7.xcu.1)={ci_on ? 3.6 : msb_on ? (b7_on ? 3.6 : 3.6) : (b7_on ? 3.6 : 3.6)}
.nodeset v(xanalog.xlb8.in_bar)={ci_on ? 1.32 : msb_on ? (b8_on ? 5.65617e-08 : 1.32) : (b8_on ? 5.70932e-08 : 1.32)}
.nodeset v(xanalog.xlb8.latch)={ci_on ? 1.0673e-08 : msb_on ? (b8_on ? 3.6 : 1.0673e-08) : (b8_on ? 3.6 : -1.00679e-08)}
.nodeset v(xanalog.xlb8.latch_bar)={ci_on ? 3.6 : msb_on ? (b8_on ? 2.32204e-08 : 3.6) : (b8_on ? 4.84729e-08 : 3.6)}
.nodeset v(xanalog.xlb8.xcd.1)={ci_on ? 1.06734e-08 : msb_on ? (b8_on ? 3.6 : 1.06734e-08) : (b8_on ? 3.6 : -1.00683e-08)}
.nodeset v(xanalog.xlb8.xcu.1)={ci_on ? 3.6 : msb_on ? (b8_on ? 3.6 : 3.6) : (b8_on ? 3.6 : 3.6)}
.nodeset v(xanalog.xlci.in_bar)={ci_on ? 5.55838e-08 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlci.latch)={ci_on ? 3.6 : msb_on ? (1.58569e-08 + -7.74684e-09*lower/511) : (-7.81072e-09 + 2.36676e-08*lower/511)}
.nodeset v(xanalog.xlci.latch_bar)={ci_on ? 1.85189e-08 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlci.xcd.1)={ci_on ? 3.6 : msb_on ? (1.58576e-08 + -7.74723e-09*lower/511) : (-7.81105e-09 + 2.36686e-08*lower/511)}
.nodeset v(xanalog.xlci.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlclk.in_bar)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlclk.latch)={ci_on ? 8.53149e-09 : msb_on ? (8.53149e-09 + 5.4428e-10*lower/511) : (-8.97482e-09 + 2.76573e-08*lower/511)}
.nodeset v(xanalog.xlclk.latch_bar)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlclk.xcd.1)={ci_on ? 8.53176e-09 : msb_on ? (8.53176e-09 + 5.4435e-10*lower/511) : (-8.9752e-09 + 2.76584e-08*lower/511)}
.nodeset v(xanalog.xlclk.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlcomp.in_bar)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlfs.in_bar)={ci_on ? 5.3107e-08 : msb_on ? (5.3107e-08 + 3.3308e-09*lower/511) : (5.658e-08 + -1.0845e-09*lower/511)}
.nodeset v(xanalog.xlfs.latch)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlfs.latch_bar)={ci_on ? 1.90184e-08 : msb_on ? (1.90184e-08 + 4.17576e-08*lower/511) : (-1.76822e-08 + 5.374e-08*lower/511)}
.nodeset v(xanalog.xlfs.xcd.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlfs.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlhs.in_bar)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlhs.latch)={ci_on ? 8.52555e-09 : msb_on ? (8.52555e-09 + 5.3476e-10*lower/511) : (-8.93654e-09 + 2.75584e-08*lower/511)}
.nodeset v(xanalog.xlhs.latch_bar)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlhs.xcd.1)={ci_on ? 8.52582e-09 : msb_on ? (8.52582e-09 + 5.3483e-10*lower/511) : (-8.93692e-09 + 2.75595e-08*lower/511)}
.nodeset v(xanalog.xlhs.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlmsb.in_bar)={ci_on ? 5.5965e-08 : msb_on ? (5.5965e-08 + 1.172e-10*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlmsb.latch)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (-7.08345e-09 + 1.68445e-08*lower/511)}
.nodeset v(xanalog.xlmsb.latch_bar)={ci_on ? 1.51632e-08 : msb_on ? (1.51632e-08 + 5.1658e-09*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlmsb.xcd.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (-7.08356e-09 + 1.68452e-08*lower/511)}
.nodeset v(xanalog.xlmsb.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt0.in_bar)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlt0.latch)={ci_on ? 3.55171e-10 : msb_on ? (3.55171e-10 + 2.48601e-09*lower/511) : (-9.0045e-10 + 5.71971e-09*lower/511)}
.nodeset v(xanalog.xlt0.latch_bar)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt0.xcd.1)={ci_on ? 3.55533e-10 : msb_on ? (3.55533e-10 + 2.48634e-09*lower/511) : (-9.00584e-10 + 5.71992e-09*lower/511)}
.nodeset v(xanalog.xlt0.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt1.in_bar)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlt1.latch)={ci_on ? 5.39516e-09 : msb_on ? (5.39516e-09 + -4.28401e-09*lower/511) : (-1.66096e-09 + 1.40063e-08*lower/511)}
.nodeset v(xanalog.xlt1.latch_bar)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt1.xcd.1)={ci_on ? 5.39541e-09 : msb_on ? (5.39541e-09 + -4.28356e-09*lower/511) : (-1.66155e-09 + 1.40074e-08*lower/511)}
.nodeset v(xanalog.xlt1.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt2.in_bar)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlt2.latch)={ci_on ? 6.58458e-09 : msb_on ? (6.58458e-09 + -1.67867e-09*lower/511) : (-5.10731e-09 + 1.94546e-08*lower/511)}
.nodeset v(xanalog.xlt2.latch_bar)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt2.xcd.1)={ci_on ? 6.58482e-09 : msb_on ? (6.58482e-09 + -1.67853e-09*lower/511) : (-5.10768e-09 + 1.94556e-08*lower/511)}
.nodeset v(xanalog.xlt2.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt3.in_bar)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlt3.latch)={ci_on ? 6.75745e-09 : msb_on ? (6.75745e-09 + 5.215e-11*lower/511) : (-7.17285e-09 + 2.23712e-08*lower/511)}
.nodeset v(xanalog.xlt3.latch_bar)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt3.xcd.1)={ci_on ? 6.75769e-09 : msb_on ? (6.75769e-09 + 5.222e-11*lower/511) : (-7.17314e-09 + 2.2372e-08*lower/511)}
.nodeset v(xanalog.xlt3.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt4.in_bar)={ci_on ? 1.32 : msb_on ? (1.32 + 0*lower/511) : (1.32 + 0*lower/511)}
.nodeset v(xanalog.xlt4.latch)={ci_on ? 5.71222e-09 : msb_on ? (5.71222e-09 + 4.7801e-10*lower/511) : (-6.37242e-09 + 1.98401e-08*lower/511)}
.nodeset v(xanalog.xlt4.latch_bar)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt4.xcd.1)={ci_on ? 5.71245e-09 : msb_on ? (5.71245e-09 + 4.7815e-10*lower/511) : (-6.37262e-09 + 1.98406e-08*lower/511)}
.nodeset v(xanalog.xlt4.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt5.in_bar)={ci_on ? 5.66858e-08 : msb_on ? (5.66858e-08 + -5.114e-10*lower/511) : (5.537e-08 + 1.6068e-09*lower/511)}
.nodeset v(xanalog.xlt5.latch)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt5.latch_bar)={ci_on ? 1.67036e-08 : msb_on ? (1.67036e-08 + 1.4792e-09*lower/511) : (-1.79961e-08 + 5.48895e-08*lower/511)}
.nodeset v(xanalog.xlt5.xcd.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xlt5.xcu.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xota_dmp.fa)={ci_on ? 3.31708 : msb_on ? (3.31708 + 1e-05*lower/511) : (3.31708 + 1e-05*lower/511)}
.nodeset v(xanalog.xota_dmp.fb)={ci_on ? 3.31848 : msb_on ? (3.31848 + -0.00028*lower/511) : (3.31848 + -0.00028*lower/511)}
.nodeset v(xanalog.xota_dmp.n0)={ci_on ? 0.110194 : msb_on ? (0.110194 + 0*lower/511) : (0.110194 + 0*lower/511)}
.nodeset v(xanalog.xota_dmp.n1)={ci_on ? 0.0616144 : msb_on ? (0.0616144 + 0*lower/511) : (0.0616144 + 0*lower/511)}
.nodeset v(xanalog.xota_dmp.n2)={ci_on ? 0.0274389 : msb_on ? (0.0274389 + 0*lower/511) : (0.0274389 + 0*lower/511)}
.nodeset v(xanalog.xota_dmp.na)={ci_on ? 0.706841 : msb_on ? (0.706841 + 2.6e-05*lower/511) : (0.706841 + 2.6e-05*lower/511)}
.nodeset v(xanalog.xota_dmp.p0)={ci_on ? 3.43351 : msb_on ? (3.43351 + 0*lower/511) : (3.43351 + 0*lower/511)}
.nodeset v(xanalog.xota_dmp.p1)={ci_on ? 3.50383 : msb_on ? (3.50383 + 0*lower/511) : (3.50383 + 0*lower/511)}
.nodeset v(xanalog.xota_dmp.p2)={ci_on ? 3.55634 : msb_on ? (3.55634 + 0*lower/511) : (3.55634 + 0*lower/511)}
.nodeset v(xanalog.xota_dmp.sa)={ci_on ? 0.173965 : msb_on ? (0.173965 + -1e-05*lower/511) : (0.173965 + -1e-05*lower/511)}
.nodeset v(xanalog.xota_dmp.sb)={ci_on ? 0.184042 : msb_on ? (0.184042 + -0.001705*lower/511) : (0.184042 + -0.001705*lower/511)}
.nodeset v(xanalog.xota_dmp.tail)={ci_on ? 1.46068 : msb_on ? (1.46068 + 7e-05*lower/511) : (1.46068 + 7e-05*lower/511)}
.nodeset v(xanalog.xota_dmp.vcn)={ci_on ? 0.853572 : msb_on ? (0.853572 + 0*lower/511) : (0.853572 + 0*lower/511)}
.nodeset v(xanalog.xota_dmp.vcp)={ci_on ? 2.46193 : msb_on ? (2.46193 + 0*lower/511) : (2.46193 + 0*lower/511)}
.nodeset v(xanalog.xota_dmp.xc1.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xota_out.fa)={ci_on ? 3.31709 : msb_on ? (3.31709 + -2e-05*lower/511) : (3.31709 + -2e-05*lower/511)}
.nodeset v(xanalog.xota_out.fb)={ci_on ? 3.3182 : msb_on ? (3.3182 + 0.00031*lower/511) : (3.3182 + 0.00031*lower/511)}
.nodeset v(xanalog.xota_out.n0)={ci_on ? 0.110194 : msb_on ? (0.110194 + 0*lower/511) : (0.110194 + 0*lower/511)}
.nodeset v(xanalog.xota_out.n1)={ci_on ? 0.0616144 : msb_on ? (0.0616144 + 0*lower/511) : (0.0616144 + 0*lower/511)}
.nodeset v(xanalog.xota_out.n2)={ci_on ? 0.0274389 : msb_on ? (0.0274389 + 0*lower/511) : (0.0274389 + 0*lower/511)}
.nodeset v(xanalog.xota_out.na)={ci_on ? 0.706868 : msb_on ? (0.706868 + -3.2e-05*lower/511) : (0.706868 + -3.2e-05*lower/511)}
.nodeset v(xanalog.xota_out.p0)={ci_on ? 3.43351 : msb_on ? (3.43351 + 0*lower/511) : (3.43351 + 0*lower/511)}
.nodeset v(xanalog.xota_out.p1)={ci_on ? 3.50383 : msb_on ? (3.50383 + 0*lower/511) : (3.50383 + 0*lower/511)}
.nodeset v(xanalog.xota_out.p2)={ci_on ? 3.55634 : msb_on ? (3.55634 + 0*lower/511) : (3.55634 + 0*lower/511)}
.nodeset v(xanalog.xota_out.sa)={ci_on ? 0.173955 : msb_on ? (0.173955 + 1.2e-05*lower/511) : (0.173955 + 1.2e-05*lower/511)}
.nodeset v(xanalog.xota_out.sb)={ci_on ? 0.182282 : msb_on ? (0.182282 + 0.001987*lower/511) : (0.182281 + 0.001987*lower/511)}
.nodeset v(xanalog.xota_out.tail)={ci_on ? 1.46075 : msb_on ? (1.46075 + -9e-05*lower/511) : (1.46075 + -9e-05*lower/511)}
.nodeset v(xanalog.xota_out.vcn)={ci_on ? 0.853572 : msb_on ? (0.853572 + 0*lower/511) : (0.853572 + 0*lower/511)}
.nodeset v(xanalog.xota_out.vcp)={ci_on ? 2.46193 : msb_on ? (2.46193 + 0*lower/511) : (2.46193 + 0*lower/511)}
.nodeset v(xanalog.xota_out.xc1.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.fa)={ci_on ? 3.31709 : msb_on ? (3.31709 + 0*lower/511) : (3.31709 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.fb)={ci_on ? 3.3182 : msb_on ? (3.3182 + 0*lower/511) : (3.3182 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.n0)={ci_on ? 0.110194 : msb_on ? (0.110194 + 0*lower/511) : (0.110194 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.n1)={ci_on ? 0.0616144 : msb_on ? (0.0616144 + 0*lower/511) : (0.0616144 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.n2)={ci_on ? 0.0274389 : msb_on ? (0.0274389 + 0*lower/511) : (0.0274389 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.na)={ci_on ? 0.706868 : msb_on ? (0.706868 + 0*lower/511) : (0.706868 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.p0)={ci_on ? 3.43351 : msb_on ? (3.43351 + 0*lower/511) : (3.43351 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.p1)={ci_on ? 3.50383 : msb_on ? (3.50383 + 0*lower/511) : (3.50383 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.p2)={ci_on ? 3.55634 : msb_on ? (3.55634 + 0*lower/511) : (3.55634 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.sa)={ci_on ? 0.173955 : msb_on ? (0.173955 + 0*lower/511) : (0.173955 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.sb)={ci_on ? 0.182313 : msb_on ? (0.182313 + 0*lower/511) : (0.182313 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.tail)={ci_on ? 1.46075 : msb_on ? (1.46075 + 0*lower/511) : (1.46075 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.vcn)={ci_on ? 0.853572 : msb_on ? (0.853572 + 0*lower/511) : (0.853572 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.vcp)={ci_on ? 2.46193 : msb_on ? (2.46193 + 0*lower/511) : (2.46193 + 0*lower/511)}
.nodeset v(xanalog.xota_seg.xc1.1)={ci_on ? 3.6 : msb_on ? (3.6 + 0*lower/511) : (3.6 + 0*lower/511)}
.nodeset v(xanalog.xsink.casc)={ci_on ? 1.24361 : msb_on ? (1.24361 + 0*lower/511) : (1.24361 + 0*lower/511)}
.nodeset v(xanalog.xsink.casc_0)={ci_on ? 0.287051 : msb_on ? (0.287051 + 0*lower/511) : (0.287051 + 0*lower/511)}
.nodeset v(xanalog.xsink.casc_1)={ci_on ? 0.198898 : msb_on ? (0.198898 + 0*lower/511) : (0.198898 + 0*lower/511)}
.nodeset v(xanalog.xsink.casc_2)={ci_on ? 0.135242 : msb_on ? (0.135242 + 0*lower/511) : (0.135242 + 0*lower/511)}
.nodeset v(xanalog.xsink.casc_3)={ci_on ? 0.0835629 : msb_on ? (0.0835629 + -1e-07*lower/511) : (0.0835629 + 0*lower/511)}
.nodeset v(xanalog.xsink.casc_4)={ci_on ? 0.0392453 : msb_on ? (0.0392453 + 0*lower/511) : (0.0392453 + 1e-07*lower/511)}
.nodeset v(xanalog.xsink.cascode_drain)={ci_on ? 1.79352 : msb_on ? (1.79352 + -0.03247*lower/511) : (2.49304 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_fa)={ci_on ? 0.188961 : msb_on ? (0.188961 + 0*lower/511) : (0.188961 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_fb)={ci_on ? 0.180491 : msb_on ? (0.180491 + 2e-06*lower/511) : (0.180452 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_n0)={ci_on ? 0.110194 : msb_on ? (0.110194 + 0*lower/511) : (0.110194 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_n1)={ci_on ? 0.0616147 : msb_on ? (0.0616147 + -2e-07*lower/511) : (0.0616144 + 3e-07*lower/511)}
.nodeset v(xanalog.xsink.ota_n2)={ci_on ? 0.0274392 : msb_on ? (0.0274392 + -2e-07*lower/511) : (0.0274389 + 4e-07*lower/511)}
.nodeset v(xanalog.xsink.ota_na)={ci_on ? 2.72304 : msb_on ? (2.72304 + 0*lower/511) : (2.72305 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_p0)={ci_on ? 3.43351 : msb_on ? (3.43351 + 0*lower/511) : (3.43351 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_p1)={ci_on ? 3.50383 : msb_on ? (3.50383 + 0*lower/511) : (3.50383 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_p2)={ci_on ? 3.55634 : msb_on ? (3.55634 + 0*lower/511) : (3.55634 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_sa)={ci_on ? 3.31558 : msb_on ? (3.31558 + 0*lower/511) : (3.31558 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_sb)={ci_on ? 3.31433 : msb_on ? (3.31433 + 0*lower/511) : (3.31433 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_tail)={ci_on ? 1.71191 : msb_on ? (1.71191 + 0*lower/511) : (1.71191 + 0*lower/511)}
.nodeset v(xanalog.xsink.ota_vcn)={ci_on ? 0.853573 : msb_on ? (0.853573 + -1e-06*lower/511) : (0.853572 + 1e-06*lower/511)}
.nodeset v(xanalog.xsink.ota_vcp)={ci_on ? 2.46193 : msb_on ? (2.46193 + 0*lower/511) : (2.46193 + 0*lower/511)}
.nodeset v(xanalog.xsink.pref)={ci_on ? 2.7012 : msb_on ? (2.7012 + 0*lower/511) : (2.7012 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0)={ci_on ? 2.66723 : msb_on ? (2.66723 + 0*lower/511) : (2.66723 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_0)={ci_on ? 0.219521 : msb_on ? (0.219521 + 0*lower/511) : (0.219521 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_1)={ci_on ? 0.189115 : msb_on ? (0.189115 + 0*lower/511) : (0.189115 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_10)={ci_on ? 0.0779961 : msb_on ? (0.0779961 + 0*lower/511) : (0.0779962 + -1e-07*lower/511)}
.nodeset v(xanalog.xsink.trim0_11)={ci_on ? 0.0703504 : msb_on ? (0.0703504 + 0*lower/511) : (0.0703503 + 1e-07*lower/511)}
.nodeset v(xanalog.xsink.trim0_12)={ci_on ? 0.0631017 : msb_on ? (0.0631017 + 0*lower/511) : (0.0631021 + -4e-07*lower/511)}
.nodeset v(xanalog.xsink.trim0_13)={ci_on ? 0.0562011 : msb_on ? (0.0562011 + -1e-07*lower/511) : (0.0562014 + -2e-07*lower/511)}
.nodeset v(xanalog.xsink.trim0_14)={ci_on ? 0.0496084 : msb_on ? (0.0496084 + 0*lower/511) : (0.0496081 + 3e-07*lower/511)}
.nodeset v(xanalog.xsink.trim0_15)={ci_on ? 0.0432894 : msb_on ? (0.0432894 + 0*lower/511) : (0.0432899 + -1e-07*lower/511)}
.nodeset v(xanalog.xsink.trim0_16)={ci_on ? 0.0372176 : msb_on ? (0.0372176 + 0*lower/511) : (0.0372174 + 1e-07*lower/511)}
.nodeset v(xanalog.xsink.trim0_17)={ci_on ? 0.0313684 : msb_on ? (0.0313684 + 0*lower/511) : (0.0313685 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_18)={ci_on ? 0.0257223 : msb_on ? (0.0257223 + 0*lower/511) : (0.0257223 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_19)={ci_on ? 0.0202617 : msb_on ? (0.0202617 + 0*lower/511) : (0.0202617 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_2)={ci_on ? 0.168168 : msb_on ? (0.168168 + 0*lower/511) : (0.168168 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_20)={ci_on ? 0.0149716 : msb_on ? (0.0149716 + 0*lower/511) : (0.0149716 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_21)={ci_on ? 0.00983885 : msb_on ? (0.00983885 + -1e-08*lower/511) : (0.00983884 + 2e-08*lower/511)}
.nodeset v(xanalog.xsink.trim0_22)={ci_on ? 0.00485174 : msb_on ? (0.00485174 + 0*lower/511) : (0.00485173 + 1e-08*lower/511)}
.nodeset v(xanalog.xsink.trim0_3)={ci_on ? 0.151533 : msb_on ? (0.151533 + 0*lower/511) : (0.151534 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_4)={ci_on ? 0.137469 : msb_on ? (0.137469 + 0*lower/511) : (0.13747 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_5)={ci_on ? 0.125147 : msb_on ? (0.125147 + 0*lower/511) : (0.125147 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_6)={ci_on ? 0.114099 : msb_on ? (0.114099 + 0*lower/511) : (0.114098 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_7)={ci_on ? 0.10403 : msb_on ? (0.10403 + 0*lower/511) : (0.10403 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim0_8)={ci_on ? 0.0947446 : msb_on ? (0.0947446 + 0*lower/511) : (0.0947446 + -1e-07*lower/511)}
.nodeset v(xanalog.xsink.trim0_9)={ci_on ? 0.0861011 : msb_on ? (0.0861011 + 0*lower/511) : (0.0861012 + -1e-07*lower/511)}
.nodeset v(xanalog.xsink.trim1)={ci_on ? 2.65241 : msb_on ? (2.65241 + 0*lower/511) : (2.65241 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim1_0)={ci_on ? 0.189953 : msb_on ? (0.189953 + -1e-06*lower/511) : (0.189953 + -1e-06*lower/511)}
.nodeset v(xanalog.xsink.trim1_1)={ci_on ? 0.151976 : msb_on ? (0.151976 + 0*lower/511) : (0.151976 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim1_10)={ci_on ? 0.00985236 : msb_on ? (0.00985236 + 0*lower/511) : (0.00985236 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim1_2)={ci_on ? 0.125443 : msb_on ? (0.125443 + 0*lower/511) : (0.125442 + 1e-06*lower/511)}
.nodeset v(xanalog.xsink.trim1_3)={ci_on ? 0.104245 : msb_on ? (0.104245 + 0*lower/511) : (0.104245 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim1_4)={ci_on ? 0.0862618 : msb_on ? (0.0862618 + 1e-07*lower/511) : (0.0862621 + -5e-07*lower/511)}
.nodeset v(xanalog.xsink.trim1_5)={ci_on ? 0.0704719 : msb_on ? (0.0704719 + 0*lower/511) : (0.0704719 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim1_6)={ci_on ? 0.0562925 : msb_on ? (0.0562925 + 0*lower/511) : (0.0562925 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim1_7)={ci_on ? 0.0433564 : msb_on ? (0.0433564 + 0*lower/511) : (0.0433564 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim1_8)={ci_on ? 0.0314147 : msb_on ? (0.0314147 + 0*lower/511) : (0.0314147 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim1_9)={ci_on ? 0.0202905 : msb_on ? (0.0202905 + 0*lower/511) : (0.0202905 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim2)={ci_on ? 2.63717 : msb_on ? (2.63717 + 0*lower/511) : (2.63717 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim2_0)={ci_on ? 0.152393 : msb_on ? (0.152393 + 0*lower/511) : (0.152393 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim2_1)={ci_on ? 0.104415 : msb_on ? (0.104415 + 0*lower/511) : (0.104415 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim2_2)={ci_on ? 0.0705612 : msb_on ? (0.0705612 + 0*lower/511) : (0.0705612 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim2_3)={ci_on ? 0.0434032 : msb_on ? (0.0434032 + 0*lower/511) : (0.0434032 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim2_4)={ci_on ? 0.0203101 : msb_on ? (0.0203101 + 0*lower/511) : (0.0203101 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim3)={ci_on ? 2.62109 : msb_on ? (2.62109 + 0*lower/511) : (2.62109 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim3_0)={ci_on ? 0.152383 : msb_on ? (0.152383 + 0*lower/511) : (0.152383 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim3_1)={ci_on ? 0.10441 : msb_on ? (0.10441 + 0*lower/511) : (0.10441 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim3_2)={ci_on ? 0.0705584 : msb_on ? (0.0705584 + 0*lower/511) : (0.0705583 + 1e-07*lower/511)}
.nodeset v(xanalog.xsink.trim3_3)={ci_on ? 0.0434016 : msb_on ? (0.0434016 + 0*lower/511) : (0.0434016 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim3_4)={ci_on ? 0.0203094 : msb_on ? (0.0203094 + 0*lower/511) : (0.0203094 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim4)={ci_on ? 2.60339 : msb_on ? (2.60339 + 0*lower/511) : (2.60339 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim4_0)={ci_on ? 0.152372 : msb_on ? (0.152372 + 0*lower/511) : (0.152372 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim4_1)={ci_on ? 0.104405 : msb_on ? (0.104405 + 0*lower/511) : (0.104405 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim4_2)={ci_on ? 0.0705552 : msb_on ? (0.0705552 + 0*lower/511) : (0.0705552 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim4_3)={ci_on ? 0.0433998 : msb_on ? (0.0433998 + 0*lower/511) : (0.0433998 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim4_4)={ci_on ? 0.0203086 : msb_on ? (0.0203086 + 0*lower/511) : (0.0203086 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim5)={ci_on ? 0.393605 : msb_on ? (0.393605 + 0*lower/511) : (0.393606 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim5_0)={ci_on ? 0.149575 : msb_on ? (0.149575 + 0*lower/511) : (0.149575 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim5_1)={ci_on ? 0.10298 : msb_on ? (0.10298 + 0*lower/511) : (0.10298 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim5_2)={ci_on ? 0.0697313 : msb_on ? (0.0697313 + 0*lower/511) : (0.0697313 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim5_3)={ci_on ? 0.0429425 : msb_on ? (0.0429425 + 0*lower/511) : (0.0429425 + 0*lower/511)}
.nodeset v(xanalog.xsink.trim5_4)={ci_on ? 0.0201101 : msb_on ? (0.0201101 + 0*lower/511) : (0.0201101 + 0*lower/511)}
