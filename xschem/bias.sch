v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} -400 -760 0 0 0.5 0.5 {}
T {Pin branch} 0 -700 0 0 0.4 0.4 {}
T {VBP reference, 1 uA in 2/2 um} 60 -620 0 0 0.2 0.2 {}
T {Pin cascode on a ground-referenced gate, so the
bench's 1 pF sees no supply ripple} 360 -620 0 0 0.2 0.2 {}
T {Copy for the cascode gate} 660 -620 0 0 0.2 0.2 {}
T {Two diodes set VG near 2 VGS} 660 -420 0 0 0.2 0.2 {}
T {2.4 pF on VG breaks the positive loop through the pin capacitance} 960 -620 0 0 0.2 0.2 {}
T {Power-on kick: X rests low on its capacitor through the ramp, so MST
lifts VG until the VBP copy pulls X to VDD and turns MST off for good} 1260 -620 0 0 0.2 0.2 {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -670 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -640 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 -610 0 0 {name=p4 lab=DREF}
C {opin.sym} -400 -580 0 0 {name=p5 lab=VGP}
C {opin.sym} -400 -550 0 0 {name=p6 lab=VBN}
C {opin.sym} -400 -520 0 0 {name=p7 lab=VBP}
C {opin.sym} -400 -490 0 0 {name=p8 lab=VSWL}
C {iopin.sym} -400 -460 0 0 {name=p9 lab=REFD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MPI l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -600 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 20 -630 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -570 0 1 {name=l3 lab=VBP}
C {lab_pin.sym} 20 -600 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -600 0 0 {name=MNC l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -600 0 0 {name=l5 lab=VG}
C {lab_pin.sym} 320 -630 0 1 {name=l6 lab=VBP}
C {lab_pin.sym} 320 -570 0 1 {name=l7 lab=IBIAS}
C {lab_pin.sym} 320 -600 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MPG l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 620 -630 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 620 -570 0 1 {name=l11 lab=VG}
C {lab_pin.sym} 620 -600 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -450 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -450 0 0 {name=l13 lab=VG}
C {lab_pin.sym} 620 -480 0 1 {name=l14 lab=VG}
C {lab_pin.sym} 620 -420 0 1 {name=l15 lab=stack}
C {lab_pin.sym} 620 -450 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -330 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -330 0 0 {name=l17 lab=stack}
C {lab_pin.sym} 620 -360 0 1 {name=l18 lab=stack}
C {lab_pin.sym} 620 -300 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 -330 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 900 -600 0 0 {name=CG model=cap_cmim w=40.0e-6 l=40.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -630 0 1 {name=l21 lab=VG}
C {lab_pin.sym} 900 -570 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -600 0 0 {name=MST l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -600 0 0 {name=l23 lab=X}
C {lab_pin.sym} 1220 -630 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1220 -570 0 1 {name=l25 lab=VG}
C {lab_pin.sym} 1220 -600 0 1 {name=l26 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -450 0 0 {name=MSX l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -450 0 0 {name=l83 lab=VBP}
C {lab_pin.sym} 1220 -480 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 1220 -420 0 1 {name=l85 lab=X}
C {lab_pin.sym} 1220 -450 0 1 {name=l86 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -330 0 0 {name=MSXK l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 -330 0 0 {name=l87 lab=VBN}
C {lab_pin.sym} 1220 -360 0 1 {name=l88 lab=X}
C {lab_pin.sym} 1220 -300 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1220 -330 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1400 -330 0 0 {name=CX model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -360 0 1 {name=l91 lab=X}
C {lab_pin.sym} 1400 -300 0 1 {name=l92 lab=VSS}
T {NMOS reference} 0 -200 0 0 0.4 0.4 {}
T {VBN, 1 uA in 2/2 um} 360 -120 0 0 0.2 0.2 {}
T {Weak 0.5/8 um diode puts VCP about 1.6 V under VDD,
so DREF sits 0.55 to 0.77 V under VDD over the corners} 660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPN l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l27 lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 20 -70 0 1 {name=l29 lab=VBN}
C {lab_pin.sym} 20 -100 0 1 {name=l30 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -100 0 0 {name=l31 lab=VBN}
C {lab_pin.sym} 320 -130 0 1 {name=l32 lab=VBN}
C {lab_pin.sym} 320 -70 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MVC l=8u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l35 lab=VCP}
C {lab_pin.sym} 620 -130 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 620 -70 0 1 {name=l37 lab=VCP}
C {lab_pin.sym} 620 -100 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 50 0 0 {name=MNV l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 50 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 620 20 0 1 {name=l40 lab=VCP}
C {lab_pin.sym} 620 80 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 620 50 0 1 {name=l42 lab=VSS}
T {Reference loop} 0 200 0 0 0.4 0.4 {}
T {Cascode holds the ten reference units' drain REFD one VSG above VCP} 60 280 0 0 0.2 0.2 {}
T {Cascoded 1 uA sink; 1.975 um centres the unit at 100 nA
against the channel-length error of the VBN copy} 360 280 0 0 0.2 0.2 {}
T {3 pF sets the dominant pole, about 80 kHz UGB and 75 degrees
with 55 pF on VGP, whose own pole sits near 250 kHz. It returns
to VDD, as does MT's source, so RC follows the supply above the
loop bandwidth} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MCR l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l43 lab=VCP}
C {lab_pin.sym} 20 270 0 1 {name=l44 lab=REFD}
C {lab_pin.sym} 20 330 0 1 {name=l45 lab=RC}
C {lab_pin.sym} 20 300 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 400 0 0 {name=MNSC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l47 lab=VG}
C {lab_pin.sym} 320 370 0 1 {name=l48 lab=RC}
C {lab_pin.sym} 320 430 0 1 {name=l49 lab=sink}
C {lab_pin.sym} 320 400 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 520 0 0 {name=MNS l=2u w=1.975u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 520 0 0 {name=l51 lab=VBN}
C {lab_pin.sym} 320 490 0 1 {name=l52 lab=sink}
C {lab_pin.sym} 320 550 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 320 520 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CC model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 600 430 0 1 {name=l56 lab=RC}
T {Gate-line driver} 0 650 0 0 0.4 0.4 {}
T {Diode of 80 unit-sized devices, 16 uA: VGP sits a unit's VSG under VDD.
Its gm sets the pole with the 55 pF of gates, so the current buys loop speed} 60 730 0 0 0.2 0.2 {}
T {Cascoded 16 uA sink: only a few fF and far under 0.1 uS from VGP to VSS,
so VGP follows VDD above the loop bandwidth} 360 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 750 0 0 {name=MCS l=7u w=0.8u ng=1 m=80 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 750 0 0 {name=l61 lab=VGP}
C {lab_pin.sym} 20 720 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 20 780 0 1 {name=l63 lab=VGP}
C {lab_pin.sym} 20 750 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 750 0 0 {name=MNKC l=1u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 750 0 0 {name=l57 lab=VG}
C {lab_pin.sym} 320 720 0 1 {name=l58 lab=VGP}
C {lab_pin.sym} 320 780 0 1 {name=l59 lab=KS}
C {lab_pin.sym} 320 750 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 870 0 0 {name=MNK l=2u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 870 0 0 {name=l99 lab=NG}
C {lab_pin.sym} 320 840 0 1 {name=l100 lab=KS}
C {lab_pin.sym} 320 900 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 320 870 0 1 {name=l102 lab=VSS}
T {Inverting stage} 1200 650 0 0 0.3 0.3 {}
T {1/20 um PMOS, about 1 uA at 1.9 V VSG. Its low gm/I keeps the gain
from RC to VGP near 0.3, so 3 pF is enough for the dominant pole} 1260 730 0 0 0.2 0.2 {}
T {NMOS diode, mirrored sixteen times into the sink} 1560 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 750 0 0 {name=MT l=20u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 750 0 0 {name=l103 lab=RC}
C {lab_pin.sym} 1220 720 0 1 {name=l104 lab=VDD}
C {lab_pin.sym} 1220 780 0 1 {name=l105 lab=NG}
C {lab_pin.sym} 1220 750 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 750 0 0 {name=MND l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l107 lab=NG}
C {lab_pin.sym} 1520 720 0 1 {name=l108 lab=NG}
C {lab_pin.sym} 1520 780 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l110 lab=VSS}
T {Start-up assist} 0 900 0 0 0.4 0.4 {}
T {While VGP sits within a threshold of VDD the sensor is off,
SU stays low and MSU pulls RC down. Once the units conduct,
the 2/1 um sensor outruns the 60 nA sink and MSU turns off} 360 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MSD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l65 lab=VGP}
C {lab_pin.sym} 20 970 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=SU}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1150 0 0 {name=MSK l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1150 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 20 1120 0 1 {name=l70 lab=SU}
C {lab_pin.sym} 20 1180 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 1150 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1000 0 0 {name=MSU l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1000 0 0 {name=l73 lab=SU}
C {lab_pin.sym} 320 970 0 1 {name=l74 lab=RC}
C {lab_pin.sym} 320 1030 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l76 lab=VDD}
T {Wire loads of the bias lines and loop nodes} 600 900 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CW1 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l77 lab=VBN}
C {lab_pin.sym} 600 1030 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 1000 0 0 {name=CW2 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 700 970 0 1 {name=l79 lab=VBP}
C {lab_pin.sym} 700 1030 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=CW3 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l81 lab=DREF}
C {lab_pin.sym} 800 1030 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 900 1000 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 970 0 1 {name=l111 lab=VGP}
C {lab_pin.sym} 900 1030 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l113 lab=RC}
C {lab_pin.sym} 1000 1030 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 1000 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 970 0 1 {name=l115 lab=NG}
C {lab_pin.sym} 1100 1030 0 1 {name=l116 lab=VSS}
T {Reference neutralization} 600 650 0 0 0.3 0.3 {}
T {54 fF from VDD into the sink node returns the current that the ground capacitance of
the VBP and VBN lines takes from the reference and its sink with the supply's ripple.
It matches capacitance to capacitance, so it holds across the band: 5.5 to 6.5 um keeps
the end codes above 40 dB to 300 kHz at tt} 900 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 750 0 0 {name=CK model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 720 0 1 {name=l93 lab=sink}
C {lab_pin.sym} 700 780 0 1 {name=l94 lab=VDD}
T {Pin filter} 600 1400 0 0 0.3 0.3 {}
T {0.5 pF beside the pin's own load filters IBIAS, a high-impedance node at
the cascode's source} 900 1400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 1500 0 0 {name=CI model=cap_cmim w=18.0e-6 l=18.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1470 0 1 {name=l97 lab=IBIAS}
C {lab_pin.sym} 700 1530 0 1 {name=l98 lab=VSS}
T {Switch-on level} 0 1650 0 0 0.4 0.4 {}
T {Two 2/2 um diodes from VDD put VSWL about 2.2 V under VDD. The out-line switches
turn on to VSWL, so their gates follow VDD and take no current from the line with the ripple} 60 1730 0 0 0.2 0.2 {}
T {2 uA sink, two VBN copies: its few fF and 20 MOhm to VSS
leave VSWL following VDD to about 1 %} 360 1880 0 0 0.2 0.2 {}
T {5 pF to VDD holds VSWL while a full-scale step turns
511 switch gates on to it, about 1.5 pC, so it moves about 0.3 V} 660 1730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1750 0 0 {name=MW1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1750 0 0 {name=l117 lab=W1}
C {lab_pin.sym} 20 1720 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 20 1780 0 1 {name=l119 lab=W1}
C {lab_pin.sym} 20 1750 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1900 0 0 {name=MW2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=l121 lab=VSWL}
C {lab_pin.sym} 20 1870 0 1 {name=l122 lab=W1}
C {lab_pin.sym} 20 1930 0 1 {name=l123 lab=VSWL}
C {lab_pin.sym} 20 1900 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1900 0 0 {name=MWS l=2u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1900 0 0 {name=l125 lab=VBN}
C {lab_pin.sym} 320 1870 0 1 {name=l126 lab=VSWL}
C {lab_pin.sym} 320 1930 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 320 1900 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 1800 0 0 {name=CSW model=cap_cmim w=58.0e-6 l=58.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 1770 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 700 1830 0 1 {name=l130 lab=VSWL}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 1770 0 1 {name=l131 lab=VSWL}
C {lab_pin.sym} 900 1830 0 1 {name=l132 lab=VSS}
T {Line reference} 0 2050 0 0 0.4 0.4 {}
T {A copy of the reference branch sets DREF for the line OTAs, so their input and wire
capacitance to VSS draws its ripple current from this copy and never from the reference
that the loop compares. Ten unit-sized devices and a copy of MCR put DREF at REFD} 60 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2150 0 0 {name=MDU l=14u w=0.8u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2150 0 0 {name=l133 lab=VGP}
C {lab_pin.sym} 20 2120 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 20 2180 0 1 {name=l135 lab=DREF}
C {lab_pin.sym} 20 2150 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2300 0 0 {name=MCD l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2300 0 0 {name=l137 lab=VCP}
C {lab_pin.sym} 20 2270 0 1 {name=l138 lab=DREF}
C {lab_pin.sym} 20 2330 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 2300 0 1 {name=l140 lab=VDD}
T {REFD runs from the array inside the VDD mesh, so its wire load is to VDD} 660 2130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 2200 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 2170 0 1 {name=l141 lab=REFD}
C {lab_pin.sym} 700 2230 0 1 {name=l142 lab=VDD}
