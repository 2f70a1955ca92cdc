v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output amplifier} -420 -460 0 0 0.5 0.5 {}
T {Input pair} -40 -430 0 0 0.4 0.4 {}
T {8 uA tail, 8 uA / 3 pF gives about 2.7 V/us} 150 -325 0 0 0.2 0.2 {}
T {gm about 38 uS at 4 uA for 2 MHz with 3 pF
body on TAIL keeps VSG low at 3.0 V} 150 -165 0 0 0.2 0.2 {}
T {same as MI1} 150 -5 0 0 0.2 0.2 {}
T {Folded cascode} 660 -430 0 0 0.4 0.4 {}
T {8 uA sink, copy of VBN} 850 -325 0 0 0.2 0.2 {}
T {8 uA sink, copy of VBN} 850 -165 0 0 0.2 0.2 {}
T {cascode, 4 uA} 850 -5 0 0 0.2 0.2 {}
T {cascode, 4 uA} 850 155 0 0 0.2 0.2 {}
T {mirror, 4 uA} 850 315 0 0 0.2 0.2 {}
T {mirror, 4 uA} 850 475 0 0 0.2 0.2 {}
T {cascode, low-voltage mirror input} 850 635 0 0 0.2 0.2 {}
T {cascode} 850 795 0 0 0.2 0.2 {}
T {floating source, copy of MA1, so both
mirror branches see the same drops} 850 955 0 0 0.2 0.2 {}
T {floating source, copy of MA2} 850 1115 0 0 0.2 0.2 {}
T {Class AB output} 1360 -430 0 0 0.4 0.4 {}
T {class AB control, 2 uA} 1550 -325 0 0 0.2 0.2 {}
T {class AB control, 2 uA} 1550 -165 0 0 0.2 0.2 {}
T {8x MU1, about 16 uA quiescent,
sources 55 uA within 0.1 V of VDD at ss} 1550 -5 0 0 0.2 0.2 {}
T {8x MD1, sinks 55 uA within 0.1 V of VSS at ss.
Rated 0.6 um, width grown with the length} 1550 155 0 0 0.2 0.2 {}
T {1 pF cascoded Miller, also to the NMOS cascode source.
TR follows VDD and put 0.6 uA/V into GP at 100 kHz} 1550 315 0 0 0.2 0.2 {}
T {1 pF cascoded Miller to the NMOS cascode source} 1550 475 0 0 0.2 0.2 {}
T {Bias} 2060 -430 0 0 0.4 0.4 {}
T {2 uA} 2250 -325 0 0 0.2 0.2 {}
T {copy of MA2} 2250 -165 0 0 0.2 0.2 {}
T {sets MON current through the translinear loop,
same L and W/L as MON} 2250 -5 0 0 0.2 0.2 {}
T {2 uA} 2250 155 0 0 0.2 0.2 {}
T {copy of MA1} 2250 315 0 0 0.2 0.2 {}
T {sets MOP current through the translinear loop} 2250 475 0 0 0.2 0.2 {}
T {1 uA} 2250 635 0 0 0.2 0.2 {}
T {long L gives about 0.2 V on M3 and M4} 2250 795 0 0 0.2 0.2 {}
T {1 uA} 2250 955 0 0 0.2 0.2 {}
T {long L gives about 0.2 V on M7 and M8} 2250 1115 0 0 0.2 0.2 {}
C {iopin.sym} -400 -330 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -250 0 0 {name=p3 lab=VBN}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=VBP}
C {ipin.sym} -400 -170 0 0 {name=p5 lab=INP}
C {ipin.sym} -400 -130 0 0 {name=p6 lab=INN}
C {opin.sym} -400 -90 0 0 {name=p7 lab=OUTA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MB1 l=2u w=2u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=TAIL}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MI1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 20 -170 0 1 {name=l6 lab=TAIL}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=FL}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 20 0 0 {name=MI2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 20 -10 0 1 {name=l10 lab=TAIL}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=FR}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -300 0 0 {name=M3 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -300 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 720 -330 0 1 {name=l14 lab=FL}
C {lab_pin.sym} 720 -270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 720 -300 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -140 0 0 {name=M4 l=2u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -140 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 720 -170 0 1 {name=l18 lab=FR}
C {lab_pin.sym} 720 -110 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 720 -140 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 20 0 0 {name=M5 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 20 0 0 {name=l21 lab=VCN}
C {lab_pin.sym} 720 -10 0 1 {name=l22 lab=YL}
C {lab_pin.sym} 720 50 0 1 {name=l23 lab=FL}
C {lab_pin.sym} 720 20 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 180 0 0 {name=M6 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 180 0 0 {name=l25 lab=VCN}
C {lab_pin.sym} 720 150 0 1 {name=l26 lab=GN}
C {lab_pin.sym} 720 210 0 1 {name=l27 lab=FR}
C {lab_pin.sym} 720 180 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 340 0 0 {name=M7 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 340 0 0 {name=l29 lab=XL}
C {lab_pin.sym} 720 310 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 720 370 0 1 {name=l31 lab=TL}
C {lab_pin.sym} 720 340 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=M8 l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 500 0 0 {name=l33 lab=XL}
C {lab_pin.sym} 720 470 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 720 530 0 1 {name=l35 lab=TR}
C {lab_pin.sym} 720 500 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 660 0 0 {name=M9 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 660 0 0 {name=l37 lab=VCP}
C {lab_pin.sym} 720 630 0 1 {name=l38 lab=TL}
C {lab_pin.sym} 720 690 0 1 {name=l39 lab=XL}
C {lab_pin.sym} 720 660 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 820 0 0 {name=M10 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 820 0 0 {name=l41 lab=VCP}
C {lab_pin.sym} 720 790 0 1 {name=l42 lab=TR}
C {lab_pin.sym} 720 850 0 1 {name=l43 lab=GP}
C {lab_pin.sym} 720 820 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 980 0 0 {name=MF1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 980 0 0 {name=l45 lab=VABP}
C {lab_pin.sym} 720 950 0 1 {name=l46 lab=XL}
C {lab_pin.sym} 720 1010 0 1 {name=l47 lab=YL}
C {lab_pin.sym} 720 980 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1140 0 0 {name=MF2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1140 0 0 {name=l49 lab=VABN}
C {lab_pin.sym} 720 1110 0 1 {name=l50 lab=XL}
C {lab_pin.sym} 720 1170 0 1 {name=l51 lab=YL}
C {lab_pin.sym} 720 1140 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MA1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l53 lab=VABP}
C {lab_pin.sym} 1420 -330 0 1 {name=l54 lab=GP}
C {lab_pin.sym} 1420 -270 0 1 {name=l55 lab=GN}
C {lab_pin.sym} 1420 -300 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -140 0 0 {name=MA2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -140 0 0 {name=l57 lab=VABN}
C {lab_pin.sym} 1420 -170 0 1 {name=l58 lab=GP}
C {lab_pin.sym} 1420 -110 0 1 {name=l59 lab=GN}
C {lab_pin.sym} 1420 -140 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 20 0 0 {name=MOP l=0.5u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 20 0 0 {name=l61 lab=GP}
C {lab_pin.sym} 1420 -10 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1420 50 0 1 {name=l63 lab=OUTA}
C {lab_pin.sym} 1420 20 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=MON l=0.6u w=19.2u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 180 0 0 {name=l65 lab=GN}
C {lab_pin.sym} 1420 150 0 1 {name=l66 lab=OUTA}
C {lab_pin.sym} 1420 210 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 180 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 340 0 0 {name=CC1 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 310 0 1 {name=l69 lab=OUTA}
C {lab_pin.sym} 1400 370 0 1 {name=l70 lab=FR}
C {sg13g2_pr/cap_cmim.sym} 1400 500 0 0 {name=CC2 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 470 0 1 {name=l71 lab=OUTA}
C {lab_pin.sym} 1400 530 0 1 {name=l72 lab=FR}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=MBN l=2u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 2120 -330 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 2120 -270 0 1 {name=l75 lab=VABN}
C {lab_pin.sym} 2120 -300 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -140 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 -140 0 0 {name=l77 lab=VABN}
C {lab_pin.sym} 2120 -170 0 1 {name=l78 lab=VABN}
C {lab_pin.sym} 2120 -110 0 1 {name=l79 lab=AN1}
C {lab_pin.sym} 2120 -140 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 20 0 0 {name=MD1 l=0.6u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 20 0 0 {name=l81 lab=AN1}
C {lab_pin.sym} 2120 -10 0 1 {name=l82 lab=AN1}
C {lab_pin.sym} 2120 50 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 2120 20 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 180 0 0 {name=MBP l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 180 0 0 {name=l85 lab=VBN}
C {lab_pin.sym} 2120 150 0 1 {name=l86 lab=VABP}
C {lab_pin.sym} 2120 210 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 2120 180 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 340 0 0 {name=MU2 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 340 0 0 {name=l89 lab=VABP}
C {lab_pin.sym} 2120 310 0 1 {name=l90 lab=AP1}
C {lab_pin.sym} 2120 370 0 1 {name=l91 lab=VABP}
C {lab_pin.sym} 2120 340 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=MU1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=l93 lab=AP1}
C {lab_pin.sym} 2120 470 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2120 530 0 1 {name=l95 lab=AP1}
C {lab_pin.sym} 2120 500 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 660 0 0 {name=MBC1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 660 0 0 {name=l97 lab=VBP}
C {lab_pin.sym} 2120 630 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2120 690 0 1 {name=l99 lab=VCN}
C {lab_pin.sym} 2120 660 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 820 0 0 {name=MC1 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 820 0 0 {name=l101 lab=VCN}
C {lab_pin.sym} 2120 790 0 1 {name=l102 lab=VCN}
C {lab_pin.sym} 2120 850 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2120 820 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 980 0 0 {name=MBC2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 980 0 0 {name=l105 lab=VBN}
C {lab_pin.sym} 2120 950 0 1 {name=l106 lab=VCP}
C {lab_pin.sym} 2120 1010 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 980 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 1140 0 0 {name=MC2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 1140 0 0 {name=l109 lab=VCP}
C {lab_pin.sym} 2120 1110 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 2120 1170 0 1 {name=l111 lab=VCP}
C {lab_pin.sym} 2120 1140 0 1 {name=l112 lab=VDD}
T {GP damper: without it the GN to GP path through MA1/MA2 rings at 25 to 45 MHz
and the gain margin is 5 to 8 dB. RD sets the damping at the ring, CD stays
small so that GP adds little lag at the 2 to 3 MHz crossover} 1550 635 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 660 0 0 {name=CD model=cap_cmim w=15.5u l=15.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 630 0 1 {name=l113 lab=GD}
C {lab_pin.sym} 1400 690 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/rppd.sym} 1400 820 0 0 {name=RD w=1u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 790 0 1 {name=l115 lab=GP}
C {lab_pin.sym} 1400 850 0 1 {name=l116 lab=GD}
T {about 16 kOhm with CD at about 360 fF} 1550 795 0 0 0.2 0.2 {}
T {Wire loads} 2760 -430 0 0 0.4 0.4 {}
T {Estimates at 0.2 fF/um of Metal1 and Metal2 in a cell of about 80 x 60 um} 2760 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -300 0 0 {name=CW1 model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 2800 -330 0 1 {name=l117 lab=FL}
C {lab_pin.sym} 2800 -270 0 1 {name=l118 lab=VSS}
T {M3 x8, MI1 and M5, about 40 um} 2950 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 -140 0 0 {name=CW2 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 2800 -170 0 1 {name=l119 lab=FR}
C {lab_pin.sym} 2800 -110 0 1 {name=l120 lab=VSS}
T {M4 x8, MI2, M6 and the CC plates, about 60 um} 2950 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 20 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 -10 0 1 {name=l121 lab=GN}
C {lab_pin.sym} 2800 50 0 1 {name=l122 lab=VSS}
T {M6, MA1, MA2 and the MON fingers, about 50 um} 2950 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 180 0 0 {name=CW4 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 2800 150 0 1 {name=l123 lab=GP}
C {lab_pin.sym} 2800 210 0 1 {name=l124 lab=VSS}
T {M10, MA1, MA2, RD and the MOP fingers, about 60 um} 2950 155 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 340 0 0 {name=CW5 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 2800 310 0 1 {name=l125 lab=XL}
C {lab_pin.sym} 2800 370 0 1 {name=l126 lab=VSS}
T {mirror gates, M9 and the floating pair, about 30 um} 2950 315 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 500 0 0 {name=CW6 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 2800 470 0 1 {name=l127 lab=YL}
C {lab_pin.sym} 2800 530 0 1 {name=l128 lab=VSS}
T {M5 and the floating pair, about 20 um} 2950 475 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 660 0 0 {name=CW7 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2800 630 0 1 {name=l129 lab=OUTA}
C {lab_pin.sym} 2800 690 0 1 {name=l130 lab=VSS}
T {MOP and MON drains and the CC plates, about 50 um} 2950 635 0 0 0.2 0.2 {}
