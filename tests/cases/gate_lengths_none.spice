* low-voltage devices only
XM1 A B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
