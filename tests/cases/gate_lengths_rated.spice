* every HV device at its rated length, in three unit forms
.subckt rated A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=2u l=0.6u ng=1 m=1
XM2 A B VDD VDD sg13_hv_pmos w=2u l=500n ng=1 m=1
XM3 A B VSS VSS sg13_hv_nmos
+ w=4u l=6e-7 ng=2 m=1
XM4 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends rated
