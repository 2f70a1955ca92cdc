v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback and switches} -420 -460 0 0 0.5 0.5 {}
T {Force switch} -40 -430 0 0 0.4 0.4 {}
T {about 170 ohm with MFP, 10 mV at 55 uA.
Rated 0.6 um, width grown with the length} 150 -325 0 0 0.2 0.2 {}
T {twice MFN for the weaker PMOS} 150 -165 0 0 0.2 0.2 {}
T {Feedback network} 660 -430 0 0 0.4 0.4 {}
T {20.0 kOhm at tt} 850 -325 0 0 0.2 0.2 {}
T {4.8 pF puts the zero of Rf and Cf at 1.7 MHz, near the 2 MHz crossover
with the 4 pF C_int on SUM while calibrating, and returns the phase that the GP damper takes} 850 -165 0 0 0.2 0.2 {}
T {sense switch from RX to SUM, outside the transimpedance because the
amplifier senses RX. MSN at the rated 0.6 um, MSP at 5/3 of its channel
area as before, which gives 1.6 to 4.9 fC a transition} 850 -5 0 0 0.2 0.2 {}
T {Kelvin sense: INN at RX while the feedback is closed.
It carries no DC current, so its resistance stays out of the transfer} 850 315 0 0 0.2 0.2 {}
T {INN at SUM while the feedback is open. Minimum pair,
so it adds little charge to SUM at the FS edges} 850 635 0 0 0.2 0.2 {}
T {Integration capacitor} 1360 -430 0 0 0.4 0.4 {}
T {about 1 kOhm, small next to 4 pF over 2 us.
MIN at the rated 0.6 um, MIP with the same channel area} 1550 -325 0 0 0.2 0.2 {}
T {4 pF at 1.52 fF/um2} 1550 -5 0 0 0.2 0.2 {}
T {holds CINT at VREF while it is out,
so it joins SUM without a step} 1550 155 0 0 0.2 0.2 {}
T {minimum, it only holds a DC level} 1550 315 0 0 0.2 0.2 {}
C {iopin.sym} -400 -330 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -250 0 0 {name=p3 lab=OUTA}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=OUT}
C {iopin.sym} -400 -170 0 0 {name=p5 lab=SUM}
C {ipin.sym} -400 -130 0 0 {name=p6 lab=VREF}
C {ipin.sym} -400 -90 0 0 {name=p7 lab=FS}
C {ipin.sym} -400 -50 0 0 {name=p8 lab=FSB}
C {ipin.sym} -400 -10 0 0 {name=p9 lab=CI}
C {ipin.sym} -400 30 0 0 {name=p10 lab=CIB}
C {opin.sym} -400 70 0 0 {name=p11 lab=INN}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=MFN l=0.6u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l1 lab=FS}
C {lab_pin.sym} 20 -330 0 1 {name=l2 lab=OUTA}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -140 0 0 {name=MFP l=0.5u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -140 0 0 {name=l5 lab=FSB}
C {lab_pin.sym} 20 -170 0 1 {name=l6 lab=OUTA}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=OUT}
C {lab_pin.sym} 20 -140 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=RF w=1u l=77.6u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -330 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 700 -270 0 1 {name=l10 lab=RX}
C {sg13g2_pr/cap_cmim.sym} 700 -140 0 0 {name=CF model=cap_cmim w=56u l=56u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -170 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 700 -110 0 1 {name=l12 lab=RX}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 20 0 0 {name=MSN l=0.6u w=3.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 20 0 0 {name=l13 lab=FS}
C {lab_pin.sym} 720 -10 0 1 {name=l14 lab=RX}
C {lab_pin.sym} 720 50 0 1 {name=l15 lab=SUM}
C {lab_pin.sym} 720 20 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 180 0 0 {name=MSP l=0.5u w=7.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 180 0 0 {name=l17 lab=FSB}
C {lab_pin.sym} 720 150 0 1 {name=l18 lab=RX}
C {lab_pin.sym} 720 210 0 1 {name=l19 lab=SUM}
C {lab_pin.sym} 720 180 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 340 0 0 {name=MKN l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 340 0 0 {name=l39 lab=FS}
C {lab_pin.sym} 720 310 0 1 {name=l40 lab=RX}
C {lab_pin.sym} 720 370 0 1 {name=l41 lab=INN}
C {lab_pin.sym} 720 340 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 500 0 0 {name=MKP l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 500 0 0 {name=l43 lab=FSB}
C {lab_pin.sym} 720 470 0 1 {name=l44 lab=RX}
C {lab_pin.sym} 720 530 0 1 {name=l45 lab=INN}
C {lab_pin.sym} 720 500 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 660 0 0 {name=MTN l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 660 0 0 {name=l47 lab=FSB}
C {lab_pin.sym} 720 630 0 1 {name=l48 lab=SUM}
C {lab_pin.sym} 720 690 0 1 {name=l49 lab=INN}
C {lab_pin.sym} 720 660 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 820 0 0 {name=MTP l=0.5u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 820 0 0 {name=l51 lab=FS}
C {lab_pin.sym} 720 790 0 1 {name=l52 lab=SUM}
C {lab_pin.sym} 720 850 0 1 {name=l53 lab=INN}
C {lab_pin.sym} 720 820 0 1 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=MIN l=0.6u w=4.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l21 lab=CI}
C {lab_pin.sym} 1420 -330 0 1 {name=l22 lab=SUM}
C {lab_pin.sym} 1420 -270 0 1 {name=l23 lab=CT}
C {lab_pin.sym} 1420 -300 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -140 0 0 {name=MIP l=0.5u w=5.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -140 0 0 {name=l25 lab=CIB}
C {lab_pin.sym} 1420 -170 0 1 {name=l26 lab=SUM}
C {lab_pin.sym} 1420 -110 0 1 {name=l27 lab=CT}
C {lab_pin.sym} 1420 -140 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 1400 20 0 0 {name=CINT model=cap_cmim w=51.4u l=51.4u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -10 0 1 {name=l29 lab=CT}
C {lab_pin.sym} 1400 50 0 1 {name=l30 lab=VREF}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 180 0 0 {name=MRN l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 180 0 0 {name=l31 lab=CIB}
C {lab_pin.sym} 1420 150 0 1 {name=l32 lab=CT}
C {lab_pin.sym} 1420 210 0 1 {name=l33 lab=VREF}
C {lab_pin.sym} 1420 180 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 340 0 0 {name=MRP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 340 0 0 {name=l35 lab=CI}
C {lab_pin.sym} 1420 310 0 1 {name=l36 lab=CT}
C {lab_pin.sym} 1420 370 0 1 {name=l37 lab=VREF}
C {lab_pin.sym} 1420 340 0 1 {name=l38 lab=VDD}
T {Wire loads} 2060 -430 0 0 0.4 0.4 {}
T {Estimates at 0.2 fF/um of Metal1 and Metal2, with the runs to the next cells} 2060 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -300 0 0 {name=CW1 model=cparasitic C=16f spiceprefix=X}
C {lab_pin.sym} 2100 -330 0 1 {name=l55 lab=RX}
C {lab_pin.sym} 2100 -270 0 1 {name=l56 lab=VSS}
T {RF head, CF plate and four switches, about 80 um} 2250 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 -140 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 -170 0 1 {name=l57 lab=INN}
C {lab_pin.sym} 2100 -110 0 1 {name=l58 lab=VSS}
T {MKN/MKP, MTN/MTP and the run to the MI1 gate, about 100 um} 2250 -165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 20 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2100 -10 0 1 {name=l59 lab=OUTA}
C {lab_pin.sym} 2100 50 0 1 {name=l60 lab=VSS}
T {MFN/MFP and the runs from the amplifier and to the comparator, about 150 um} 2250 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 180 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 150 0 1 {name=l61 lab=SUM}
C {lab_pin.sym} 2100 210 0 1 {name=l62 lab=VSS}
T {six switches and the run to the line cascodes and the sink, about 100 um} 2250 155 0 0 0.2 0.2 {}
