* THEDRA core with its logic held still

.include ../spice/thedra_analog.spice

* bias sink, reference and load as on the macro bench
ibias ibias 0 1u
ribias ibias 0 1g
cibias ibias 0 1p
* VREF follows the supply ramp of the nodesets bench, as on the chip; DC elsewhere
.param supply_ramp=20u
vref vref_source 0 dc {vdd/2} pwl 0 0 {supply_ramp} {vdd/2}
rvref vref vref_source 10k
cload out 0 10p
vddl vddl 0 {vddl}

* Static levels stand in for the controller, which holds its outputs still in this mode:
* normal mode at code 512 with the trim at 32. Benches change the code with alterparam, every
* lower bit at once (bits_on) or one bit at a time (b0_on to b8_on). The nodesets read lower.
.param bits_on=0 msb_on=1 ci_on=0
.param b0_on={bits_on} b1_on={bits_on} b2_on={bits_on} b3_on={bits_on} b4_on={bits_on}
.param b5_on={bits_on} b6_on={bits_on} b7_on={bits_on} b8_on={bits_on}
.param lower={b0_on + 2*b1_on + 4*b2_on + 8*b3_on + 16*b4_on + 32*b5_on + 64*b6_on + 128*b7_on + 256*b8_on}

* one source for every logic input
vb0 b0_source 0 {vddl*b0_on}
vb1 b1_source 0 {vddl*b1_on}
vb2 b2_source 0 {vddl*b2_on}
vb3 b3_source 0 {vddl*b3_on}
vb4 b4_source 0 {vddl*b4_on}
vb5 b5_source 0 {vddl*b5_on}
vb6 b6_source 0 {vddl*b6_on}
vb7 b7_source 0 {vddl*b7_on}
vb8 b8_source 0 {vddl*b8_on}
vmsb msb_source 0 {vddl*msb_on}
vhs hs_source 0 0
vt0 t0_source 0 0
vt1 t1_source 0 0
vt2 t2_source 0 0
vt3 t3_source 0 0
vt4 t4_source 0 0
vt5 t5_source 0 {vddl}
vfs fs_source 0 {vddl}
vci ci_source 0 {vddl*ci_on}
vclk cmpclk_source 0 0
rb0 b0 b0_source 100
rb1 b1 b1_source 100
rb2 b2 b2_source 100
rb3 b3 b3_source 100
rb4 b4 b4_source 100
rb5 b5 b5_source 100
rb6 b6 b6_source 100
rb7 b7 b7_source 100
rb8 b8 b8_source 100
rmsb msb msb_source 100
rhs hs hs_source 100
rt0 t0 t0_source 100
rt1 t1 t1_source 100
rt2 t2 t2_source 100
rt3 t3 t3_source 100
rt4 t4 t4_source 100
rt5 t5 t5_source 100
rfs fs fs_source 100
rci ci ci_source 100
rclk cmpclk cmpclk_source 100
ccomp comp 0 5f

* analog core with every loop led out through a probe pair
xanalog vdd 0 vddl ibias vref out b0 b1 b2 b3 b4 b5 b6 b7 b8 hs msb t0 t1 t2 t3 t4 t5 fs ci cmpclk comp
+ amp_d amp_l outg_d outg_l dmpg_d dmpg_l segg_d segg_l mirg_d mirg_l vgp_d vgp_l thedra_analog

* Close each loop through a double-injection probe: a series source from the driver to the load
* and a current into the load side. Both rest at zero; the stability benches set their AC levels.
vz_amp amp_l amp_d dc 0 ac 0
iz_amp 0 amp_l dc 0 ac 0
vz_outg outg_l outg_d dc 0 ac 0
iz_outg 0 outg_l dc 0 ac 0
vz_dmpg dmpg_l dmpg_d dc 0 ac 0
iz_dmpg 0 dmpg_l dc 0 ac 0
vz_segg segg_l segg_d dc 0 ac 0
iz_segg 0 segg_l dc 0 ac 0
vz_mirg mirg_l mirg_d dc 0 ac 0
iz_mirg 0 mirg_l dc 0 ac 0
vz_vgp vgp_l vgp_d dc 0 ac 0
iz_vgp 0 vgp_l dc 0 ac 0
