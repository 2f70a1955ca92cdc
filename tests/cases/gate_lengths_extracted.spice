* extracted form, one NMOS at 0.5 um
X0 VDD TB3 trim3 VSS sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=1.6u w=1u l=0.5u pre_layout=0
X1 ota_fb VBN VSS VSS sg13_hv_nmos ad=1p pd=5u as=0.6p ps=2.6u w=2u l=2u pre_layout=0
