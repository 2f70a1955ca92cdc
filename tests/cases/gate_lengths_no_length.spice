* an HV device without its gate length
XM1 A B VSS VSS sg13_hv_nmos w=2u ng=1 m=1
