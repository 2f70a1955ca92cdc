v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} -420 -460 0 0 0.5 0.5 {}
T {StrongARM latch} -40 -430 0 0 0.4 0.4 {}
T {tail switch at the rated minimum L, widened with it} 150 -325 0 0 0.2 0.2 {}
T {8 um2 for offset well under 20 mV at 3 sigma} 150 -165 0 0 0.2 0.2 {}
T {same as M1} 150 -5 0 0 0.2 0.2 {}
T {latch NMOS at the rated minimum L for fast regeneration, W scaled with L} 150 155 0 0 0.2 0.2 {}
T {same as M3} 150 315 0 0 0.2 0.2 {}
T {latch PMOS, minimum L} 150 475 0 0 0.2 0.2 {}
T {same as M5} 150 635 0 0 0.2 0.2 {}
T {reset, small to keep the latch nodes light} 150 795 0 0 0.2 0.2 {}
T {reset} 150 955 0 0 0.2 0.2 {}
T {reset of the pair drains, removes memory} 150 1115 0 0 0.2 0.2 {}
T {reset} 150 1275 0 0 0.2 0.2 {}
T {Output buffers} 1360 -430 0 0 0.4 0.4 {}
T {small inverters give OM and OP equal loads. Without them the NAND
inputs load OM and OP by latch state, and the latch repeated its last decision at 1 mV} 1550 -325 0 0 0.2 0.2 {}
T {SR latch} 2060 -430 0 0 0.4 0.4 {}
T {NAND gates at minimum size, Q drives one level shifter} 2250 -325 0 0 0.2 0.2 {}
C {iopin.sym} -400 -330 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -250 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -170 0 0 {name=p5 lab=CLK}
C {opin.sym} -400 -130 0 0 {name=p6 lab=Q}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M0 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=TL}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -140 0 0 {name=M1 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 20 -170 0 1 {name=l6 lab=XP}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=TL}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 20 0 0 {name=M2 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 20 0 0 {name=l9 lab=INN}
C {lab_pin.sym} 20 -10 0 1 {name=l10 lab=XN}
C {lab_pin.sym} 20 50 0 1 {name=l11 lab=TL}
C {lab_pin.sym} 20 20 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=M3 l=0.6u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 180 0 0 {name=l13 lab=OP}
C {lab_pin.sym} 20 150 0 1 {name=l14 lab=OM}
C {lab_pin.sym} 20 210 0 1 {name=l15 lab=XP}
C {lab_pin.sym} 20 180 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 340 0 0 {name=M4 l=0.6u w=2.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 340 0 0 {name=l17 lab=OM}
C {lab_pin.sym} 20 310 0 1 {name=l18 lab=OP}
C {lab_pin.sym} 20 370 0 1 {name=l19 lab=XN}
C {lab_pin.sym} 20 340 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 500 0 0 {name=M5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l21 lab=OP}
C {lab_pin.sym} 20 470 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=l23 lab=OM}
C {lab_pin.sym} 20 500 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 660 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l25 lab=OM}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 690 0 1 {name=l27 lab=OP}
C {lab_pin.sym} 20 660 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 820 0 0 {name=MR1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l29 lab=CLK}
C {lab_pin.sym} 20 790 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 20 850 0 1 {name=l31 lab=OM}
C {lab_pin.sym} 20 820 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 980 0 0 {name=MR2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 980 0 0 {name=l33 lab=CLK}
C {lab_pin.sym} 20 950 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 20 1010 0 1 {name=l35 lab=OP}
C {lab_pin.sym} 20 980 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1140 0 0 {name=MR3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1140 0 0 {name=l37 lab=CLK}
C {lab_pin.sym} 20 1110 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 20 1170 0 1 {name=l39 lab=XP}
C {lab_pin.sym} 20 1140 0 1 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MR4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l41 lab=CLK}
C {lab_pin.sym} 20 1270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 20 1330 0 1 {name=l43 lab=XN}
C {lab_pin.sym} 20 1300 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -300 0 0 {name=MB1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l45 lab=OM}
C {lab_pin.sym} 1420 -330 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1420 -270 0 1 {name=l47 lab=OMB}
C {lab_pin.sym} 1420 -300 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -140 0 0 {name=MB2 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -140 0 0 {name=l49 lab=OM}
C {lab_pin.sym} 1420 -170 0 1 {name=l50 lab=OMB}
C {lab_pin.sym} 1420 -110 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1420 -140 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 20 0 0 {name=MB3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 20 0 0 {name=l53 lab=OP}
C {lab_pin.sym} 1420 -10 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 1420 50 0 1 {name=l55 lab=OPB}
C {lab_pin.sym} 1420 20 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=MB4 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 180 0 0 {name=l57 lab=OP}
C {lab_pin.sym} 1420 150 0 1 {name=l58 lab=OPB}
C {lab_pin.sym} 1420 210 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 180 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 340 0 0 {name=MB5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 340 0 0 {name=l61 lab=OMB}
C {lab_pin.sym} 1420 310 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 1420 370 0 1 {name=l63 lab=SN}
C {lab_pin.sym} 1420 340 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 500 0 0 {name=MB6 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l65 lab=OMB}
C {lab_pin.sym} 1420 470 0 1 {name=l66 lab=SN}
C {lab_pin.sym} 1420 530 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1420 500 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 660 0 0 {name=MB7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 660 0 0 {name=l69 lab=OPB}
C {lab_pin.sym} 1420 630 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 1420 690 0 1 {name=l71 lab=RN}
C {lab_pin.sym} 1420 660 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 820 0 0 {name=MB8 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 820 0 0 {name=l73 lab=OPB}
C {lab_pin.sym} 1420 790 0 1 {name=l74 lab=RN}
C {lab_pin.sym} 1420 850 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1420 820 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -300 0 0 {name=MP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -300 0 0 {name=l77 lab=SN}
C {lab_pin.sym} 2120 -330 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 2120 -270 0 1 {name=l79 lab=Q}
C {lab_pin.sym} 2120 -300 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -140 0 0 {name=MP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 -140 0 0 {name=l81 lab=QB}
C {lab_pin.sym} 2120 -170 0 1 {name=l82 lab=VDD}
C {lab_pin.sym} 2120 -110 0 1 {name=l83 lab=Q}
C {lab_pin.sym} 2120 -140 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 20 0 0 {name=MN1 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 20 0 0 {name=l85 lab=SN}
C {lab_pin.sym} 2120 -10 0 1 {name=l86 lab=Q}
C {lab_pin.sym} 2120 50 0 1 {name=l87 lab=S1}
C {lab_pin.sym} 2120 20 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 180 0 0 {name=MN2 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 180 0 0 {name=l89 lab=QB}
C {lab_pin.sym} 2120 150 0 1 {name=l90 lab=S1}
C {lab_pin.sym} 2120 210 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 180 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 340 0 0 {name=MP3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 340 0 0 {name=l93 lab=RN}
C {lab_pin.sym} 2120 310 0 1 {name=l94 lab=VDD}
C {lab_pin.sym} 2120 370 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 2120 340 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 500 0 0 {name=MP4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=l97 lab=Q}
C {lab_pin.sym} 2120 470 0 1 {name=l98 lab=VDD}
C {lab_pin.sym} 2120 530 0 1 {name=l99 lab=QB}
C {lab_pin.sym} 2120 500 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 660 0 0 {name=MN3 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 660 0 0 {name=l101 lab=RN}
C {lab_pin.sym} 2120 630 0 1 {name=l102 lab=QB}
C {lab_pin.sym} 2120 690 0 1 {name=l103 lab=S2}
C {lab_pin.sym} 2120 660 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 820 0 0 {name=MN4 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 820 0 0 {name=l105 lab=Q}
C {lab_pin.sym} 2120 790 0 1 {name=l106 lab=S2}
C {lab_pin.sym} 2120 850 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2120 820 0 1 {name=l108 lab=VSS}
T {Wire loads} -40 1450 0 0 0.4 0.4 {}
T {OP and OM: seven gates and drains on about 20 um of Metal1 each, equal on both sides.
XP, XN and TL: short straps between the pair, the latch and the tail, about 15 um.
Buffer outputs and QB: two gates each on about 10 um. Q: the route to the down shifter, about 30 um.
CLK: five gates on about 25 um} -20 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1700 0 0 {name=CW1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 1670 0 1 {name=l201 lab=OP}
C {lab_pin.sym} 0 1730 0 1 {name=l202 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 120 1700 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 120 1670 0 1 {name=l203 lab=OM}
C {lab_pin.sym} 120 1730 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 240 1700 0 0 {name=CW3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 240 1670 0 1 {name=l205 lab=XP}
C {lab_pin.sym} 240 1730 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 360 1700 0 0 {name=CW4 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 360 1670 0 1 {name=l207 lab=XN}
C {lab_pin.sym} 360 1730 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 1700 0 0 {name=CW5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 480 1670 0 1 {name=l209 lab=TL}
C {lab_pin.sym} 480 1730 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=CW6 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 600 1670 0 1 {name=l211 lab=OMB}
C {lab_pin.sym} 600 1730 0 1 {name=l212 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 720 1700 0 0 {name=CW7 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 720 1670 0 1 {name=l213 lab=OPB}
C {lab_pin.sym} 720 1730 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 840 1700 0 0 {name=CW8 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 840 1670 0 1 {name=l215 lab=SN}
C {lab_pin.sym} 840 1730 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 1700 0 0 {name=CW9 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 960 1670 0 1 {name=l217 lab=RN}
C {lab_pin.sym} 960 1730 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1080 1700 0 0 {name=CW10 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1080 1670 0 1 {name=l219 lab=Q}
C {lab_pin.sym} 1080 1730 0 1 {name=l220 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1200 1700 0 0 {name=CW11 model=cparasitic C=1.5f spiceprefix=X}
C {lab_pin.sym} 1200 1670 0 1 {name=l221 lab=QB}
C {lab_pin.sym} 1200 1730 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1320 1700 0 0 {name=CW12 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 1 {name=l223 lab=CLK}
C {lab_pin.sym} 1320 1730 0 1 {name=l224 lab=VSS}
