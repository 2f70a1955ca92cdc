* a 0.5 um NMOS and a 0.45 um PMOS among rated devices
.subckt short A B VDD VSS
XM1 A B VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 m=1
XM2 A B VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1 m=1
XM3 A B VDD VDD sg13_hv_pmos w=2u l=0.45u ng=1 m=1
XM4 A B VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
.ends short
