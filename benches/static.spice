* THEDRA core with its logic held still

.include ../spice/thedra_analog.spice

* bias sink, reference and load as on the macro bench
ibias ibias 0 1u
ribias ibias 0 1g
cibias ibias 0 1p
vref vref_source 0 {vdd/2}
rvref vref vref_source 10k
cload out 0 10p
vddl vddl 0 {vddl}

* Static levels stand in for the controller, which holds its outputs still in this mode:
* normal mode at code 512 with the trim at 32. Benches change the code with alterparam.
.param bits_on=0 msb_on=1 ci_on=0
vbits bits_source 0 {vddl*bits_on}
vmsb msb_source 0 {vddl*msb_on}
vhigh high_source 0 {vddl}
vci ci_source 0 {vddl*ci_on}
vlow low_source 0 0
rb0 b0 bits_source 100
rb1 b1 bits_source 100
rb2 b2 bits_source 100
rb3 b3 bits_source 100
rb4 b4 bits_source 100
rb5 b5 bits_source 100
rb6 b6 bits_source 100
rb7 b7 bits_source 100
rb8 b8 bits_source 100
rmsb msb msb_source 100
rhs hs low_source 100
rt0 t0 low_source 100
rt1 t1 low_source 100
rt2 t2 low_source 100
rt3 t3 low_source 100
rt4 t4 low_source 100
rt5 t5 high_source 100
rfs fs high_source 100
rci ci ci_source 100
rclk cmpclk low_source 100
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
