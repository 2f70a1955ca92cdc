* an HV device whose length is not a number
XM1 A B VSS VSS sg13_hv_nmos w=2u l=0.6q ng=1 m=1
