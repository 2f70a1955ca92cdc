v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/array_sch.tcl; edit the script, not this file.} 0 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -470 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -440 0 0 {name=p3 lab=VGP}
C {iopin.sym} -400 -410 0 0 {name=p4 lab=REFD}
C {ipin.sym} -400 -380 0 0 {name=p5 lab=B0}
C {ipin.sym} -400 -350 0 0 {name=p6 lab=B1}
C {ipin.sym} -400 -320 0 0 {name=p7 lab=B2}
C {ipin.sym} -400 -290 0 0 {name=p8 lab=B3}
C {ipin.sym} -400 -260 0 0 {name=p9 lab=B4}
C {ipin.sym} -400 -230 0 0 {name=p10 lab=B5}
C {ipin.sym} -400 -200 0 0 {name=p11 lab=B6}
C {ipin.sym} -400 -170 0 0 {name=p12 lab=B7}
C {ipin.sym} -400 -140 0 0 {name=p13 lab=B8}
C {ipin.sym} -400 -110 0 0 {name=p14 lab=BB0}
C {ipin.sym} -400 -80 0 0 {name=p15 lab=BB1}
C {ipin.sym} -400 -50 0 0 {name=p16 lab=BB2}
C {ipin.sym} -400 -20 0 0 {name=p17 lab=BB3}
C {ipin.sym} -400 10 0 0 {name=p18 lab=BB4}
C {ipin.sym} -400 40 0 0 {name=p19 lab=BB5}
C {ipin.sym} -400 70 0 0 {name=p20 lab=BB6}
C {ipin.sym} -400 100 0 0 {name=p21 lab=BB7}
C {ipin.sym} -400 130 0 0 {name=p22 lab=BB8}
C {ipin.sym} -400 160 0 0 {name=p23 lab=HS}
C {ipin.sym} -400 190 0 0 {name=p24 lab=HSB}
C {iopin.sym} -400 220 0 0 {name=p25 lab=OUTL}
C {iopin.sym} -400 250 0 0 {name=p26 lab=DMPL}
C {iopin.sym} -400 280 0 0 {name=p27 lab=SEGD}
C {iopin.sym} -400 310 0 0 {name=p28 lab=VSWL}
T {Reference: 10 units, their drain REFD held by the bias cell} 0 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MRa l=7u w=0.8u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 20 -370 0 1 {name=l30 lab=MR_mid}
C {lab_pin.sym} -20 -400 0 0 {name=l31 lab=VGP}
C {lab_pin.sym} 20 -400 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -320 0 0 {name=MRb l=7u w=0.8u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l33 lab=MR_mid}
C {lab_pin.sym} 20 -290 0 1 {name=l34 lab=ref_drain}
C {lab_pin.sym} -20 -320 0 0 {name=l35 lab=VGP}
C {lab_pin.sym} 20 -320 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -240 0 0 {name=SR l=0.5u w=0.5u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l37 lab=ref_drain}
C {lab_pin.sym} 20 -210 0 1 {name=l38 lab=REFD}
C {lab_pin.sym} -20 -240 0 0 {name=l39 lab=VSWL}
C {lab_pin.sym} 20 -240 0 1 {name=l40 lab=VDD}
T {always-on copy of a bit switch, so the drop matches the bits} 60 -250 0 0 0.2 0.2 {}
T {Bit 0: 1 unit(s)} 300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MU0a l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 320 -370 0 1 {name=l42 lab=MU0_mid}
C {lab_pin.sym} 280 -400 0 0 {name=l43 lab=VGP}
C {lab_pin.sym} 320 -400 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -320 0 0 {name=MU0b l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l45 lab=MU0_mid}
C {lab_pin.sym} 320 -290 0 1 {name=l46 lab=bit0}
C {lab_pin.sym} 280 -320 0 0 {name=l47 lab=VGP}
C {lab_pin.sym} 320 -320 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -240 0 0 {name=SO0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -270 0 1 {name=l49 lab=bit0}
C {lab_pin.sym} 320 -210 0 1 {name=l50 lab=OUTL}
C {lab_pin.sym} 280 -240 0 0 {name=l51 lab=G0}
C {lab_pin.sym} 320 -240 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -100 0 0 {name=DO0p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 320 -70 0 1 {name=l54 lab=G0}
C {lab_pin.sym} 280 -100 0 0 {name=l55 lab=BB0}
C {lab_pin.sym} 320 -100 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -20 0 0 {name=DO0n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -50 0 1 {name=l57 lab=G0}
C {lab_pin.sym} 320 10 0 1 {name=l58 lab=VSWL}
C {lab_pin.sym} 280 -20 0 0 {name=l59 lab=BB0}
C {lab_pin.sym} 320 -20 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -240 0 0 {name=SD0 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l61 lab=bit0}
C {lab_pin.sym} 420 -210 0 1 {name=l62 lab=DMPL}
C {lab_pin.sym} 380 -240 0 0 {name=l63 lab=H0}
C {lab_pin.sym} 420 -240 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=DD0p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 420 -70 0 1 {name=l66 lab=H0}
C {lab_pin.sym} 380 -100 0 0 {name=l67 lab=B0}
C {lab_pin.sym} 420 -100 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -20 0 0 {name=DD0n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -50 0 1 {name=l69 lab=H0}
C {lab_pin.sym} 420 10 0 1 {name=l70 lab=VSS}
C {lab_pin.sym} 380 -20 0 0 {name=l71 lab=B0}
C {lab_pin.sym} 420 -20 0 1 {name=l72 lab=VSS}
T {Bit 1: 2 unit(s)} 550 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -400 0 0 {name=MU1a l=7u w=0.8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -430 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 570 -370 0 1 {name=l74 lab=MU1_mid}
C {lab_pin.sym} 530 -400 0 0 {name=l75 lab=VGP}
C {lab_pin.sym} 570 -400 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -320 0 0 {name=MU1b l=7u w=0.8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -350 0 1 {name=l77 lab=MU1_mid}
C {lab_pin.sym} 570 -290 0 1 {name=l78 lab=bit1}
C {lab_pin.sym} 530 -320 0 0 {name=l79 lab=VGP}
C {lab_pin.sym} 570 -320 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -240 0 0 {name=SO1 l=0.5u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -270 0 1 {name=l81 lab=bit1}
C {lab_pin.sym} 570 -210 0 1 {name=l82 lab=OUTL}
C {lab_pin.sym} 530 -240 0 0 {name=l83 lab=G1}
C {lab_pin.sym} 570 -240 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -100 0 0 {name=DO1p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -130 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 570 -70 0 1 {name=l86 lab=G1}
C {lab_pin.sym} 530 -100 0 0 {name=l87 lab=BB1}
C {lab_pin.sym} 570 -100 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -20 0 0 {name=DO1n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -50 0 1 {name=l89 lab=G1}
C {lab_pin.sym} 570 10 0 1 {name=l90 lab=VSWL}
C {lab_pin.sym} 530 -20 0 0 {name=l91 lab=BB1}
C {lab_pin.sym} 570 -20 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -240 0 0 {name=SD1 l=0.5u w=0.5u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -270 0 1 {name=l93 lab=bit1}
C {lab_pin.sym} 670 -210 0 1 {name=l94 lab=DMPL}
C {lab_pin.sym} 630 -240 0 0 {name=l95 lab=H1}
C {lab_pin.sym} 670 -240 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -100 0 0 {name=DD1p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 670 -130 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 670 -70 0 1 {name=l98 lab=H1}
C {lab_pin.sym} 630 -100 0 0 {name=l99 lab=B1}
C {lab_pin.sym} 670 -100 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -20 0 0 {name=DD1n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 670 -50 0 1 {name=l101 lab=H1}
C {lab_pin.sym} 670 10 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 630 -20 0 0 {name=l103 lab=B1}
C {lab_pin.sym} 670 -20 0 1 {name=l104 lab=VSS}
T {Bit 2: 4 unit(s)} 800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=MU2a l=7u w=0.8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 820 -370 0 1 {name=l106 lab=MU2_mid}
C {lab_pin.sym} 780 -400 0 0 {name=l107 lab=VGP}
C {lab_pin.sym} 820 -400 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -320 0 0 {name=MU2b l=7u w=0.8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -350 0 1 {name=l109 lab=MU2_mid}
C {lab_pin.sym} 820 -290 0 1 {name=l110 lab=bit2}
C {lab_pin.sym} 780 -320 0 0 {name=l111 lab=VGP}
C {lab_pin.sym} 820 -320 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=SO2 l=0.5u w=0.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -270 0 1 {name=l113 lab=bit2}
C {lab_pin.sym} 820 -210 0 1 {name=l114 lab=OUTL}
C {lab_pin.sym} 780 -240 0 0 {name=l115 lab=G2}
C {lab_pin.sym} 820 -240 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 0 {name=DO2p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 820 -70 0 1 {name=l118 lab=G2}
C {lab_pin.sym} 780 -100 0 0 {name=l119 lab=BB2}
C {lab_pin.sym} 820 -100 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -20 0 0 {name=DO2n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -50 0 1 {name=l121 lab=G2}
C {lab_pin.sym} 820 10 0 1 {name=l122 lab=VSWL}
C {lab_pin.sym} 780 -20 0 0 {name=l123 lab=BB2}
C {lab_pin.sym} 820 -20 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -240 0 0 {name=SD2 l=0.5u w=0.5u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -270 0 1 {name=l125 lab=bit2}
C {lab_pin.sym} 920 -210 0 1 {name=l126 lab=DMPL}
C {lab_pin.sym} 880 -240 0 0 {name=l127 lab=H2}
C {lab_pin.sym} 920 -240 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=DD2p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 920 -70 0 1 {name=l130 lab=H2}
C {lab_pin.sym} 880 -100 0 0 {name=l131 lab=B2}
C {lab_pin.sym} 920 -100 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -20 0 0 {name=DD2n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -50 0 1 {name=l133 lab=H2}
C {lab_pin.sym} 920 10 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 880 -20 0 0 {name=l135 lab=B2}
C {lab_pin.sym} 920 -20 0 1 {name=l136 lab=VSS}
T {Bit 3: 8 unit(s)} 1050 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -400 0 0 {name=MU3a l=7u w=0.8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -430 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1070 -370 0 1 {name=l138 lab=MU3_mid}
C {lab_pin.sym} 1030 -400 0 0 {name=l139 lab=VGP}
C {lab_pin.sym} 1070 -400 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -320 0 0 {name=MU3b l=7u w=0.8u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -350 0 1 {name=l141 lab=MU3_mid}
C {lab_pin.sym} 1070 -290 0 1 {name=l142 lab=bit3}
C {lab_pin.sym} 1030 -320 0 0 {name=l143 lab=VGP}
C {lab_pin.sym} 1070 -320 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -240 0 0 {name=SO3 l=0.5u w=0.5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -270 0 1 {name=l145 lab=bit3}
C {lab_pin.sym} 1070 -210 0 1 {name=l146 lab=OUTL}
C {lab_pin.sym} 1030 -240 0 0 {name=l147 lab=G3}
C {lab_pin.sym} 1070 -240 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -100 0 0 {name=DO3p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1070 -130 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1070 -70 0 1 {name=l150 lab=G3}
C {lab_pin.sym} 1030 -100 0 0 {name=l151 lab=BB3}
C {lab_pin.sym} 1070 -100 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -20 0 0 {name=DO3n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1070 -50 0 1 {name=l153 lab=G3}
C {lab_pin.sym} 1070 10 0 1 {name=l154 lab=VSWL}
C {lab_pin.sym} 1030 -20 0 0 {name=l155 lab=BB3}
C {lab_pin.sym} 1070 -20 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -240 0 0 {name=SD3 l=0.5u w=0.5u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -270 0 1 {name=l157 lab=bit3}
C {lab_pin.sym} 1170 -210 0 1 {name=l158 lab=DMPL}
C {lab_pin.sym} 1130 -240 0 0 {name=l159 lab=H3}
C {lab_pin.sym} 1170 -240 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -100 0 0 {name=DD3p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1170 -130 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1170 -70 0 1 {name=l162 lab=H3}
C {lab_pin.sym} 1130 -100 0 0 {name=l163 lab=B3}
C {lab_pin.sym} 1170 -100 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -20 0 0 {name=DD3n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 -50 0 1 {name=l165 lab=H3}
C {lab_pin.sym} 1170 10 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 1130 -20 0 0 {name=l167 lab=B3}
C {lab_pin.sym} 1170 -20 0 1 {name=l168 lab=VSS}
T {Bit 4: 16 unit(s)} 1300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -400 0 0 {name=MU4a l=7u w=0.8u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 1320 -370 0 1 {name=l170 lab=MU4_mid}
C {lab_pin.sym} 1280 -400 0 0 {name=l171 lab=VGP}
C {lab_pin.sym} 1320 -400 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -320 0 0 {name=MU4b l=7u w=0.8u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -350 0 1 {name=l173 lab=MU4_mid}
C {lab_pin.sym} 1320 -290 0 1 {name=l174 lab=bit4}
C {lab_pin.sym} 1280 -320 0 0 {name=l175 lab=VGP}
C {lab_pin.sym} 1320 -320 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -240 0 0 {name=SO4 l=0.5u w=0.5u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -270 0 1 {name=l177 lab=bit4}
C {lab_pin.sym} 1320 -210 0 1 {name=l178 lab=OUTL}
C {lab_pin.sym} 1280 -240 0 0 {name=l179 lab=G4}
C {lab_pin.sym} 1320 -240 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=DO4p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 1320 -70 0 1 {name=l182 lab=G4}
C {lab_pin.sym} 1280 -100 0 0 {name=l183 lab=BB4}
C {lab_pin.sym} 1320 -100 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -20 0 0 {name=DO4n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -50 0 1 {name=l185 lab=G4}
C {lab_pin.sym} 1320 10 0 1 {name=l186 lab=VSWL}
C {lab_pin.sym} 1280 -20 0 0 {name=l187 lab=BB4}
C {lab_pin.sym} 1320 -20 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -240 0 0 {name=SD4 l=0.5u w=0.5u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -270 0 1 {name=l189 lab=bit4}
C {lab_pin.sym} 1420 -210 0 1 {name=l190 lab=DMPL}
C {lab_pin.sym} 1380 -240 0 0 {name=l191 lab=H4}
C {lab_pin.sym} 1420 -240 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -100 0 0 {name=DD4p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1420 -70 0 1 {name=l194 lab=H4}
C {lab_pin.sym} 1380 -100 0 0 {name=l195 lab=B4}
C {lab_pin.sym} 1420 -100 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -20 0 0 {name=DD4n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -50 0 1 {name=l197 lab=H4}
C {lab_pin.sym} 1420 10 0 1 {name=l198 lab=VSS}
C {lab_pin.sym} 1380 -20 0 0 {name=l199 lab=B4}
C {lab_pin.sym} 1420 -20 0 1 {name=l200 lab=VSS}
T {Bit 5: 32 unit(s)} 1550 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -400 0 0 {name=MU5a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -430 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1570 -370 0 1 {name=l202 lab=MU5_mid}
C {lab_pin.sym} 1530 -400 0 0 {name=l203 lab=VGP}
C {lab_pin.sym} 1570 -400 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -320 0 0 {name=MU5b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -350 0 1 {name=l205 lab=MU5_mid}
C {lab_pin.sym} 1570 -290 0 1 {name=l206 lab=bit5}
C {lab_pin.sym} 1530 -320 0 0 {name=l207 lab=VGP}
C {lab_pin.sym} 1570 -320 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -240 0 0 {name=SO5 l=0.5u w=0.5u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -270 0 1 {name=l209 lab=bit5}
C {lab_pin.sym} 1570 -210 0 1 {name=l210 lab=OUTL}
C {lab_pin.sym} 1530 -240 0 0 {name=l211 lab=G5}
C {lab_pin.sym} 1570 -240 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1550 -100 0 0 {name=DO5p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1570 -130 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1570 -70 0 1 {name=l214 lab=G5}
C {lab_pin.sym} 1530 -100 0 0 {name=l215 lab=BB5}
C {lab_pin.sym} 1570 -100 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1550 -20 0 0 {name=DO5n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1570 -50 0 1 {name=l217 lab=G5}
C {lab_pin.sym} 1570 10 0 1 {name=l218 lab=VSWL}
C {lab_pin.sym} 1530 -20 0 0 {name=l219 lab=BB5}
C {lab_pin.sym} 1570 -20 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -240 0 0 {name=SD5 l=0.5u w=0.5u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -270 0 1 {name=l221 lab=bit5}
C {lab_pin.sym} 1670 -210 0 1 {name=l222 lab=DMPL}
C {lab_pin.sym} 1630 -240 0 0 {name=l223 lab=H5}
C {lab_pin.sym} 1670 -240 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1650 -100 0 0 {name=DD5p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1670 -130 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 1670 -70 0 1 {name=l226 lab=H5}
C {lab_pin.sym} 1630 -100 0 0 {name=l227 lab=B5}
C {lab_pin.sym} 1670 -100 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 -20 0 0 {name=DD5n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -50 0 1 {name=l229 lab=H5}
C {lab_pin.sym} 1670 10 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 1630 -20 0 0 {name=l231 lab=B5}
C {lab_pin.sym} 1670 -20 0 1 {name=l232 lab=VSS}
T {Bit 6: 64 unit(s)} 1800 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=MU6a l=7u w=0.8u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 1820 -370 0 1 {name=l234 lab=MU6_mid}
C {lab_pin.sym} 1780 -400 0 0 {name=l235 lab=VGP}
C {lab_pin.sym} 1820 -400 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -320 0 0 {name=MU6b l=7u w=0.8u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -350 0 1 {name=l237 lab=MU6_mid}
C {lab_pin.sym} 1820 -290 0 1 {name=l238 lab=bit6}
C {lab_pin.sym} 1780 -320 0 0 {name=l239 lab=VGP}
C {lab_pin.sym} 1820 -320 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -240 0 0 {name=SO6 l=0.5u w=0.5u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -270 0 1 {name=l241 lab=bit6}
C {lab_pin.sym} 1820 -210 0 1 {name=l242 lab=OUTL}
C {lab_pin.sym} 1780 -240 0 0 {name=l243 lab=G6}
C {lab_pin.sym} 1820 -240 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=DO6p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l245 lab=VDD}
C {lab_pin.sym} 1820 -70 0 1 {name=l246 lab=G6}
C {lab_pin.sym} 1780 -100 0 0 {name=l247 lab=BB6}
C {lab_pin.sym} 1820 -100 0 1 {name=l248 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -20 0 0 {name=DO6n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -50 0 1 {name=l249 lab=G6}
C {lab_pin.sym} 1820 10 0 1 {name=l250 lab=VSWL}
C {lab_pin.sym} 1780 -20 0 0 {name=l251 lab=BB6}
C {lab_pin.sym} 1820 -20 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -240 0 0 {name=SD6 l=0.5u w=0.5u ng=1 m=64 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -270 0 1 {name=l253 lab=bit6}
C {lab_pin.sym} 1920 -210 0 1 {name=l254 lab=DMPL}
C {lab_pin.sym} 1880 -240 0 0 {name=l255 lab=H6}
C {lab_pin.sym} 1920 -240 0 1 {name=l256 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -100 0 0 {name=DD6p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 1920 -70 0 1 {name=l258 lab=H6}
C {lab_pin.sym} 1880 -100 0 0 {name=l259 lab=B6}
C {lab_pin.sym} 1920 -100 0 1 {name=l260 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -20 0 0 {name=DD6n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -50 0 1 {name=l261 lab=H6}
C {lab_pin.sym} 1920 10 0 1 {name=l262 lab=VSS}
C {lab_pin.sym} 1880 -20 0 0 {name=l263 lab=B6}
C {lab_pin.sym} 1920 -20 0 1 {name=l264 lab=VSS}
T {Bit 7: 128 unit(s)} 2050 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -400 0 0 {name=MU7a l=7u w=0.8u ng=1 m=128 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -430 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 2070 -370 0 1 {name=l266 lab=MU7_mid}
C {lab_pin.sym} 2030 -400 0 0 {name=l267 lab=VGP}
C {lab_pin.sym} 2070 -400 0 1 {name=l268 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -320 0 0 {name=MU7b l=7u w=0.8u ng=1 m=128 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -350 0 1 {name=l269 lab=MU7_mid}
C {lab_pin.sym} 2070 -290 0 1 {name=l270 lab=bit7}
C {lab_pin.sym} 2030 -320 0 0 {name=l271 lab=VGP}
C {lab_pin.sym} 2070 -320 0 1 {name=l272 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -240 0 0 {name=SO7 l=0.5u w=0.5u ng=1 m=128 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -270 0 1 {name=l273 lab=bit7}
C {lab_pin.sym} 2070 -210 0 1 {name=l274 lab=OUTL}
C {lab_pin.sym} 2030 -240 0 0 {name=l275 lab=G7}
C {lab_pin.sym} 2070 -240 0 1 {name=l276 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -100 0 0 {name=DO7p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2070 -130 0 1 {name=l277 lab=VDD}
C {lab_pin.sym} 2070 -70 0 1 {name=l278 lab=G7}
C {lab_pin.sym} 2030 -100 0 0 {name=l279 lab=BB7}
C {lab_pin.sym} 2070 -100 0 1 {name=l280 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 -20 0 0 {name=DO7n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -50 0 1 {name=l281 lab=G7}
C {lab_pin.sym} 2070 10 0 1 {name=l282 lab=VSWL}
C {lab_pin.sym} 2030 -20 0 0 {name=l283 lab=BB7}
C {lab_pin.sym} 2070 -20 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 -240 0 0 {name=SD7 l=0.5u w=0.5u ng=1 m=128 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -270 0 1 {name=l285 lab=bit7}
C {lab_pin.sym} 2170 -210 0 1 {name=l286 lab=DMPL}
C {lab_pin.sym} 2130 -240 0 0 {name=l287 lab=H7}
C {lab_pin.sym} 2170 -240 0 1 {name=l288 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2150 -100 0 0 {name=DD7p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2170 -130 0 1 {name=l289 lab=VDD}
C {lab_pin.sym} 2170 -70 0 1 {name=l290 lab=H7}
C {lab_pin.sym} 2130 -100 0 0 {name=l291 lab=B7}
C {lab_pin.sym} 2170 -100 0 1 {name=l292 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2150 -20 0 0 {name=DD7n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2170 -50 0 1 {name=l293 lab=H7}
C {lab_pin.sym} 2170 10 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 2130 -20 0 0 {name=l295 lab=B7}
C {lab_pin.sym} 2170 -20 0 1 {name=l296 lab=VSS}
T {Bit 8: 256 unit(s)} 2300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -400 0 0 {name=MU8a l=7u w=0.8u ng=1 m=256 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=l297 lab=VDD}
C {lab_pin.sym} 2320 -370 0 1 {name=l298 lab=MU8_mid}
C {lab_pin.sym} 2280 -400 0 0 {name=l299 lab=VGP}
C {lab_pin.sym} 2320 -400 0 1 {name=l300 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -320 0 0 {name=MU8b l=7u w=0.8u ng=1 m=256 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -350 0 1 {name=l301 lab=MU8_mid}
C {lab_pin.sym} 2320 -290 0 1 {name=l302 lab=bit8}
C {lab_pin.sym} 2280 -320 0 0 {name=l303 lab=VGP}
C {lab_pin.sym} 2320 -320 0 1 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -240 0 0 {name=SO8 l=0.5u w=0.5u ng=1 m=256 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -270 0 1 {name=l305 lab=bit8}
C {lab_pin.sym} 2320 -210 0 1 {name=l306 lab=OUTL}
C {lab_pin.sym} 2280 -240 0 0 {name=l307 lab=G8}
C {lab_pin.sym} 2320 -240 0 1 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -100 0 0 {name=DO8p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l309 lab=VDD}
C {lab_pin.sym} 2320 -70 0 1 {name=l310 lab=G8}
C {lab_pin.sym} 2280 -100 0 0 {name=l311 lab=BB8}
C {lab_pin.sym} 2320 -100 0 1 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -20 0 0 {name=DO8n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -50 0 1 {name=l313 lab=G8}
C {lab_pin.sym} 2320 10 0 1 {name=l314 lab=VSWL}
C {lab_pin.sym} 2280 -20 0 0 {name=l315 lab=BB8}
C {lab_pin.sym} 2320 -20 0 1 {name=l316 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -240 0 0 {name=SD8 l=0.5u w=0.5u ng=1 m=256 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -270 0 1 {name=l317 lab=bit8}
C {lab_pin.sym} 2420 -210 0 1 {name=l318 lab=DMPL}
C {lab_pin.sym} 2380 -240 0 0 {name=l319 lab=H8}
C {lab_pin.sym} 2420 -240 0 1 {name=l320 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -100 0 0 {name=DD8p l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l321 lab=VDD}
C {lab_pin.sym} 2420 -70 0 1 {name=l322 lab=H8}
C {lab_pin.sym} 2380 -100 0 0 {name=l323 lab=B8}
C {lab_pin.sym} 2420 -100 0 1 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -20 0 0 {name=DD8n l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -50 0 1 {name=l325 lab=H8}
C {lab_pin.sym} 2420 10 0 1 {name=l326 lab=VSS}
C {lab_pin.sym} 2380 -20 0 0 {name=l327 lab=B8}
C {lab_pin.sym} 2420 -20 0 1 {name=l328 lab=VSS}
T {Switches are 0.5/0.5 um a unit, so every bit drops about 1 mV at 100 nA a unit} 300 -160 0 0 0.2 0.2 {}
T {An on gate at VSS would take about 0.7 %/V of the line current at 100 kHz from the
ripple on its channel. The out-line gates turn on to VSWL, which follows VDD, through inverters
from BB. The dump line's current is lost anyway, so its inverters, from B, turn on to VSS and
only match the delay.} 300 60 0 0 0.2 0.2 {}
T {Segment: 512 units into the mirror, as 16 stacks of 32} 2700 -460 0 0 0.2 0.2 {}
T {A device with m copies draws one width error for all of them, so the segment
is split into 16 instances to average the width term like the array's units.} 2700 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -400 0 0 {name=MS0a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -430 0 1 {name=l329 lab=VDD}
C {lab_pin.sym} 2720 -370 0 1 {name=l330 lab=MS0_mid}
C {lab_pin.sym} 2680 -400 0 0 {name=l331 lab=VGP}
C {lab_pin.sym} 2720 -400 0 1 {name=l332 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -320 0 0 {name=MS0b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -350 0 1 {name=l333 lab=MS0_mid}
C {lab_pin.sym} 2720 -290 0 1 {name=l334 lab=seg_drain}
C {lab_pin.sym} 2680 -320 0 0 {name=l335 lab=VGP}
C {lab_pin.sym} 2720 -320 0 1 {name=l336 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -240 0 0 {name=MS1a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -270 0 1 {name=l337 lab=VDD}
C {lab_pin.sym} 2720 -210 0 1 {name=l338 lab=MS1_mid}
C {lab_pin.sym} 2680 -240 0 0 {name=l339 lab=VGP}
C {lab_pin.sym} 2720 -240 0 1 {name=l340 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -160 0 0 {name=MS1b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -190 0 1 {name=l341 lab=MS1_mid}
C {lab_pin.sym} 2720 -130 0 1 {name=l342 lab=seg_drain}
C {lab_pin.sym} 2680 -160 0 0 {name=l343 lab=VGP}
C {lab_pin.sym} 2720 -160 0 1 {name=l344 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -80 0 0 {name=MS2a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -110 0 1 {name=l345 lab=VDD}
C {lab_pin.sym} 2720 -50 0 1 {name=l346 lab=MS2_mid}
C {lab_pin.sym} 2680 -80 0 0 {name=l347 lab=VGP}
C {lab_pin.sym} 2720 -80 0 1 {name=l348 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 0 0 0 {name=MS2b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 1 {name=l349 lab=MS2_mid}
C {lab_pin.sym} 2720 30 0 1 {name=l350 lab=seg_drain}
C {lab_pin.sym} 2680 0 0 0 {name=l351 lab=VGP}
C {lab_pin.sym} 2720 0 0 1 {name=l352 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 80 0 0 {name=MS3a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 50 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 2720 110 0 1 {name=l354 lab=MS3_mid}
C {lab_pin.sym} 2680 80 0 0 {name=l355 lab=VGP}
C {lab_pin.sym} 2720 80 0 1 {name=l356 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 160 0 0 {name=MS3b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 130 0 1 {name=l357 lab=MS3_mid}
C {lab_pin.sym} 2720 190 0 1 {name=l358 lab=seg_drain}
C {lab_pin.sym} 2680 160 0 0 {name=l359 lab=VGP}
C {lab_pin.sym} 2720 160 0 1 {name=l360 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 240 0 0 {name=MS4a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 210 0 1 {name=l361 lab=VDD}
C {lab_pin.sym} 2720 270 0 1 {name=l362 lab=MS4_mid}
C {lab_pin.sym} 2680 240 0 0 {name=l363 lab=VGP}
C {lab_pin.sym} 2720 240 0 1 {name=l364 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 320 0 0 {name=MS4b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 290 0 1 {name=l365 lab=MS4_mid}
C {lab_pin.sym} 2720 350 0 1 {name=l366 lab=seg_drain}
C {lab_pin.sym} 2680 320 0 0 {name=l367 lab=VGP}
C {lab_pin.sym} 2720 320 0 1 {name=l368 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 400 0 0 {name=MS5a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 370 0 1 {name=l369 lab=VDD}
C {lab_pin.sym} 2720 430 0 1 {name=l370 lab=MS5_mid}
C {lab_pin.sym} 2680 400 0 0 {name=l371 lab=VGP}
C {lab_pin.sym} 2720 400 0 1 {name=l372 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 480 0 0 {name=MS5b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 450 0 1 {name=l373 lab=MS5_mid}
C {lab_pin.sym} 2720 510 0 1 {name=l374 lab=seg_drain}
C {lab_pin.sym} 2680 480 0 0 {name=l375 lab=VGP}
C {lab_pin.sym} 2720 480 0 1 {name=l376 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 560 0 0 {name=MS6a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 530 0 1 {name=l377 lab=VDD}
C {lab_pin.sym} 2720 590 0 1 {name=l378 lab=MS6_mid}
C {lab_pin.sym} 2680 560 0 0 {name=l379 lab=VGP}
C {lab_pin.sym} 2720 560 0 1 {name=l380 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 640 0 0 {name=MS6b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 610 0 1 {name=l381 lab=MS6_mid}
C {lab_pin.sym} 2720 670 0 1 {name=l382 lab=seg_drain}
C {lab_pin.sym} 2680 640 0 0 {name=l383 lab=VGP}
C {lab_pin.sym} 2720 640 0 1 {name=l384 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 720 0 0 {name=MS7a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 690 0 1 {name=l385 lab=VDD}
C {lab_pin.sym} 2720 750 0 1 {name=l386 lab=MS7_mid}
C {lab_pin.sym} 2680 720 0 0 {name=l387 lab=VGP}
C {lab_pin.sym} 2720 720 0 1 {name=l388 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 800 0 0 {name=MS7b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 770 0 1 {name=l389 lab=MS7_mid}
C {lab_pin.sym} 2720 830 0 1 {name=l390 lab=seg_drain}
C {lab_pin.sym} 2680 800 0 0 {name=l391 lab=VGP}
C {lab_pin.sym} 2720 800 0 1 {name=l392 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 880 0 0 {name=MS8a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 850 0 1 {name=l393 lab=VDD}
C {lab_pin.sym} 2720 910 0 1 {name=l394 lab=MS8_mid}
C {lab_pin.sym} 2680 880 0 0 {name=l395 lab=VGP}
C {lab_pin.sym} 2720 880 0 1 {name=l396 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 960 0 0 {name=MS8b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 930 0 1 {name=l397 lab=MS8_mid}
C {lab_pin.sym} 2720 990 0 1 {name=l398 lab=seg_drain}
C {lab_pin.sym} 2680 960 0 0 {name=l399 lab=VGP}
C {lab_pin.sym} 2720 960 0 1 {name=l400 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1040 0 0 {name=MS9a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1010 0 1 {name=l401 lab=VDD}
C {lab_pin.sym} 2720 1070 0 1 {name=l402 lab=MS9_mid}
C {lab_pin.sym} 2680 1040 0 0 {name=l403 lab=VGP}
C {lab_pin.sym} 2720 1040 0 1 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1120 0 0 {name=MS9b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1090 0 1 {name=l405 lab=MS9_mid}
C {lab_pin.sym} 2720 1150 0 1 {name=l406 lab=seg_drain}
C {lab_pin.sym} 2680 1120 0 0 {name=l407 lab=VGP}
C {lab_pin.sym} 2720 1120 0 1 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1200 0 0 {name=MS10a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1170 0 1 {name=l409 lab=VDD}
C {lab_pin.sym} 2720 1230 0 1 {name=l410 lab=MS10_mid}
C {lab_pin.sym} 2680 1200 0 0 {name=l411 lab=VGP}
C {lab_pin.sym} 2720 1200 0 1 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1280 0 0 {name=MS10b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1250 0 1 {name=l413 lab=MS10_mid}
C {lab_pin.sym} 2720 1310 0 1 {name=l414 lab=seg_drain}
C {lab_pin.sym} 2680 1280 0 0 {name=l415 lab=VGP}
C {lab_pin.sym} 2720 1280 0 1 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1360 0 0 {name=MS11a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1330 0 1 {name=l417 lab=VDD}
C {lab_pin.sym} 2720 1390 0 1 {name=l418 lab=MS11_mid}
C {lab_pin.sym} 2680 1360 0 0 {name=l419 lab=VGP}
C {lab_pin.sym} 2720 1360 0 1 {name=l420 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1440 0 0 {name=MS11b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1410 0 1 {name=l421 lab=MS11_mid}
C {lab_pin.sym} 2720 1470 0 1 {name=l422 lab=seg_drain}
C {lab_pin.sym} 2680 1440 0 0 {name=l423 lab=VGP}
C {lab_pin.sym} 2720 1440 0 1 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1520 0 0 {name=MS12a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1490 0 1 {name=l425 lab=VDD}
C {lab_pin.sym} 2720 1550 0 1 {name=l426 lab=MS12_mid}
C {lab_pin.sym} 2680 1520 0 0 {name=l427 lab=VGP}
C {lab_pin.sym} 2720 1520 0 1 {name=l428 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1600 0 0 {name=MS12b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1570 0 1 {name=l429 lab=MS12_mid}
C {lab_pin.sym} 2720 1630 0 1 {name=l430 lab=seg_drain}
C {lab_pin.sym} 2680 1600 0 0 {name=l431 lab=VGP}
C {lab_pin.sym} 2720 1600 0 1 {name=l432 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1680 0 0 {name=MS13a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1650 0 1 {name=l433 lab=VDD}
C {lab_pin.sym} 2720 1710 0 1 {name=l434 lab=MS13_mid}
C {lab_pin.sym} 2680 1680 0 0 {name=l435 lab=VGP}
C {lab_pin.sym} 2720 1680 0 1 {name=l436 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1760 0 0 {name=MS13b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1730 0 1 {name=l437 lab=MS13_mid}
C {lab_pin.sym} 2720 1790 0 1 {name=l438 lab=seg_drain}
C {lab_pin.sym} 2680 1760 0 0 {name=l439 lab=VGP}
C {lab_pin.sym} 2720 1760 0 1 {name=l440 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1840 0 0 {name=MS14a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1810 0 1 {name=l441 lab=VDD}
C {lab_pin.sym} 2720 1870 0 1 {name=l442 lab=MS14_mid}
C {lab_pin.sym} 2680 1840 0 0 {name=l443 lab=VGP}
C {lab_pin.sym} 2720 1840 0 1 {name=l444 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1920 0 0 {name=MS14b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1890 0 1 {name=l445 lab=MS14_mid}
C {lab_pin.sym} 2720 1950 0 1 {name=l446 lab=seg_drain}
C {lab_pin.sym} 2680 1920 0 0 {name=l447 lab=VGP}
C {lab_pin.sym} 2720 1920 0 1 {name=l448 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2000 0 0 {name=MS15a l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1970 0 1 {name=l449 lab=VDD}
C {lab_pin.sym} 2720 2030 0 1 {name=l450 lab=MS15_mid}
C {lab_pin.sym} 2680 2000 0 0 {name=l451 lab=VGP}
C {lab_pin.sym} 2720 2000 0 1 {name=l452 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 2080 0 0 {name=MS15b l=7u w=0.8u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 2050 0 1 {name=l453 lab=MS15_mid}
C {lab_pin.sym} 2720 2110 0 1 {name=l454 lab=seg_drain}
C {lab_pin.sym} 2680 2080 0 0 {name=l455 lab=VGP}
C {lab_pin.sym} 2720 2080 0 1 {name=l456 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2850 -240 0 0 {name=SS l=0.5u w=0.5u ng=1 m=512 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2870 -270 0 1 {name=l457 lab=seg_drain}
C {lab_pin.sym} 2870 -210 0 1 {name=l458 lab=SEGD}
C {lab_pin.sym} 2830 -240 0 0 {name=l459 lab=VSWL}
C {lab_pin.sym} 2870 -240 0 1 {name=l460 lab=VDD}
T {Dump floor: 4 units, with the cascode dummy 0.5 uA} 3000 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=MFa l=7u w=0.8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l461 lab=VDD}
C {lab_pin.sym} 3020 -370 0 1 {name=l462 lab=MF_mid}
C {lab_pin.sym} 2980 -400 0 0 {name=l463 lab=VGP}
C {lab_pin.sym} 3020 -400 0 1 {name=l464 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -320 0 0 {name=MFb l=7u w=0.8u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -350 0 1 {name=l465 lab=MF_mid}
C {lab_pin.sym} 3020 -290 0 1 {name=l466 lab=DMPL}
C {lab_pin.sym} 2980 -320 0 0 {name=l467 lab=VGP}
C {lab_pin.sym} 3020 -320 0 1 {name=l468 lab=VDD}
T {Half step: 16 unit devices in series, 1/8 unit} 3300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -400 0 0 {name=MH0 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -430 0 1 {name=l469 lab=VDD}
C {lab_pin.sym} 3320 -370 0 1 {name=l470 lab=half_0}
C {lab_pin.sym} 3280 -400 0 0 {name=l471 lab=VGP}
C {lab_pin.sym} 3320 -400 0 1 {name=l472 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -320 0 0 {name=MH1 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -350 0 1 {name=l473 lab=half_0}
C {lab_pin.sym} 3320 -290 0 1 {name=l474 lab=half_1}
C {lab_pin.sym} 3280 -320 0 0 {name=l475 lab=VGP}
C {lab_pin.sym} 3320 -320 0 1 {name=l476 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -240 0 0 {name=MH2 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -270 0 1 {name=l477 lab=half_1}
C {lab_pin.sym} 3320 -210 0 1 {name=l478 lab=half_2}
C {lab_pin.sym} 3280 -240 0 0 {name=l479 lab=VGP}
C {lab_pin.sym} 3320 -240 0 1 {name=l480 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -160 0 0 {name=MH3 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -190 0 1 {name=l481 lab=half_2}
C {lab_pin.sym} 3320 -130 0 1 {name=l482 lab=half_3}
C {lab_pin.sym} 3280 -160 0 0 {name=l483 lab=VGP}
C {lab_pin.sym} 3320 -160 0 1 {name=l484 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -80 0 0 {name=MH4 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -110 0 1 {name=l485 lab=half_3}
C {lab_pin.sym} 3320 -50 0 1 {name=l486 lab=half_4}
C {lab_pin.sym} 3280 -80 0 0 {name=l487 lab=VGP}
C {lab_pin.sym} 3320 -80 0 1 {name=l488 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 0 0 0 {name=MH5 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 1 {name=l489 lab=half_4}
C {lab_pin.sym} 3320 30 0 1 {name=l490 lab=half_5}
C {lab_pin.sym} 3280 0 0 0 {name=l491 lab=VGP}
C {lab_pin.sym} 3320 0 0 1 {name=l492 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 80 0 0 {name=MH6 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 50 0 1 {name=l493 lab=half_5}
C {lab_pin.sym} 3320 110 0 1 {name=l494 lab=half_6}
C {lab_pin.sym} 3280 80 0 0 {name=l495 lab=VGP}
C {lab_pin.sym} 3320 80 0 1 {name=l496 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 160 0 0 {name=MH7 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 130 0 1 {name=l497 lab=half_6}
C {lab_pin.sym} 3320 190 0 1 {name=l498 lab=half_7}
C {lab_pin.sym} 3280 160 0 0 {name=l499 lab=VGP}
C {lab_pin.sym} 3320 160 0 1 {name=l500 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 240 0 0 {name=MH8 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 210 0 1 {name=l501 lab=half_7}
C {lab_pin.sym} 3320 270 0 1 {name=l502 lab=half_8}
C {lab_pin.sym} 3280 240 0 0 {name=l503 lab=VGP}
C {lab_pin.sym} 3320 240 0 1 {name=l504 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 320 0 0 {name=MH9 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 290 0 1 {name=l505 lab=half_8}
C {lab_pin.sym} 3320 350 0 1 {name=l506 lab=half_9}
C {lab_pin.sym} 3280 320 0 0 {name=l507 lab=VGP}
C {lab_pin.sym} 3320 320 0 1 {name=l508 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 400 0 0 {name=MH10 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 370 0 1 {name=l509 lab=half_9}
C {lab_pin.sym} 3320 430 0 1 {name=l510 lab=half_10}
C {lab_pin.sym} 3280 400 0 0 {name=l511 lab=VGP}
C {lab_pin.sym} 3320 400 0 1 {name=l512 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 480 0 0 {name=MH11 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 450 0 1 {name=l513 lab=half_10}
C {lab_pin.sym} 3320 510 0 1 {name=l514 lab=half_11}
C {lab_pin.sym} 3280 480 0 0 {name=l515 lab=VGP}
C {lab_pin.sym} 3320 480 0 1 {name=l516 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 560 0 0 {name=MH12 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 530 0 1 {name=l517 lab=half_11}
C {lab_pin.sym} 3320 590 0 1 {name=l518 lab=half_12}
C {lab_pin.sym} 3280 560 0 0 {name=l519 lab=VGP}
C {lab_pin.sym} 3320 560 0 1 {name=l520 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 640 0 0 {name=MH13 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 610 0 1 {name=l521 lab=half_12}
C {lab_pin.sym} 3320 670 0 1 {name=l522 lab=half_13}
C {lab_pin.sym} 3280 640 0 0 {name=l523 lab=VGP}
C {lab_pin.sym} 3320 640 0 1 {name=l524 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 720 0 0 {name=MH14 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 690 0 1 {name=l525 lab=half_13}
C {lab_pin.sym} 3320 750 0 1 {name=l526 lab=half_14}
C {lab_pin.sym} 3280 720 0 0 {name=l527 lab=VGP}
C {lab_pin.sym} 3320 720 0 1 {name=l528 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 800 0 0 {name=MH15 l=7u w=0.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3320 770 0 1 {name=l529 lab=half_14}
C {lab_pin.sym} 3320 830 0 1 {name=l530 lab=half}
C {lab_pin.sym} 3280 800 0 0 {name=l531 lab=VGP}
C {lab_pin.sym} 3320 800 0 1 {name=l532 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3450 900 0 0 {name=SHO l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3470 870 0 1 {name=l533 lab=half}
C {lab_pin.sym} 3470 930 0 1 {name=l534 lab=OUTL}
C {lab_pin.sym} 3430 900 0 0 {name=l535 lab=GH}
C {lab_pin.sym} 3470 900 0 1 {name=l536 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3450 1040 0 0 {name=DHOp l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3470 1010 0 1 {name=l537 lab=VDD}
C {lab_pin.sym} 3470 1070 0 1 {name=l538 lab=GH}
C {lab_pin.sym} 3430 1040 0 0 {name=l539 lab=HS}
C {lab_pin.sym} 3470 1040 0 1 {name=l540 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3450 1120 0 0 {name=DHOn l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3470 1090 0 1 {name=l541 lab=GH}
C {lab_pin.sym} 3470 1150 0 1 {name=l542 lab=VSWL}
C {lab_pin.sym} 3430 1120 0 0 {name=l543 lab=HS}
C {lab_pin.sym} 3470 1120 0 1 {name=l544 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 900 0 0 {name=SHD l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3570 870 0 1 {name=l545 lab=half}
C {lab_pin.sym} 3570 930 0 1 {name=l546 lab=DMPL}
C {lab_pin.sym} 3530 900 0 0 {name=l547 lab=HH}
C {lab_pin.sym} 3570 900 0 1 {name=l548 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3550 1040 0 0 {name=DHDp l=0.6u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3570 1010 0 1 {name=l549 lab=VDD}
C {lab_pin.sym} 3570 1070 0 1 {name=l550 lab=HH}
C {lab_pin.sym} 3530 1040 0 0 {name=l551 lab=HSB}
C {lab_pin.sym} 3570 1040 0 1 {name=l552 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3550 1120 0 0 {name=DHDn l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3570 1090 0 1 {name=l553 lab=HH}
C {lab_pin.sym} 3570 1150 0 1 {name=l554 lab=VSS}
C {lab_pin.sym} 3530 1120 0 0 {name=l555 lab=HSB}
C {lab_pin.sym} 3570 1120 0 1 {name=l556 lab=VSS}
T {Wire loads for a 160 um square array, about 0.2 fF/um} 0 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=CW1 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l557 lab=OUTL}
C {lab_pin.sym} 0 1230 0 1 {name=l558 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 100 1200 0 0 {name=CW2 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 100 1170 0 1 {name=l559 lab=DMPL}
C {lab_pin.sym} 100 1230 0 1 {name=l560 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=CW3 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l561 lab=SEGD}
C {lab_pin.sym} 200 1230 0 1 {name=l562 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=CW4 model=cparasitic C=120f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l563 lab=VGP}
C {lab_pin.sym} 300 1230 0 1 {name=l564 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=CW5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 400 1170 0 1 {name=l565 lab=REFD}
C {lab_pin.sym} 400 1230 0 1 {name=l566 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 500 1200 0 0 {name=CW6 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l567 lab=VSWL}
C {lab_pin.sym} 500 1230 0 1 {name=l568 lab=VSS}
