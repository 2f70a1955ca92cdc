* THEDRA array and cascode, as netlisted for the model's units run
.subckt array VDD VSS VGP REFD B0 B1 B2 B3 B4 B5 B6 B7 B8 BB0 BB1 BB2 BB3 BB4 BB5 BB6 BB7 BB8 HS HSB OUTL DMPL SEGD
XMRa MR_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=10
XMRb ref_drain VGP MR_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=10
XSR REFD VSWL ref_drain VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=10
XMU0a MU0_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMU0b bit0 VGP MU0_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMU1a MU1_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=2
XMU1b bit1 VGP MU1_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=2
XMU2a MU2_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=4
XMU2b bit2 VGP MU2_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=4
XMU3a MU3_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=8
XMU3b bit3 VGP MU3_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=8
XMU4a MU4_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=16
XMU4b bit4 VGP MU4_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=16
XMU5a MU5_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMU5b bit5 VGP MU5_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMU6a MU6_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=64
XMU6b bit6 VGP MU6_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=64
XMU7a MU7_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=128
XMU7b bit7 VGP MU7_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=128
XMU8a MU8_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=256
XMU8b bit8 VGP MU8_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=256
XMS0a MS0_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS0b seg_drain VGP MS0_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS1a MS1_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS1b seg_drain VGP MS1_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS2a MS2_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS2b seg_drain VGP MS2_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS3a MS3_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS3b seg_drain VGP MS3_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS4a MS4_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS4b seg_drain VGP MS4_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS5a MS5_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS5b seg_drain VGP MS5_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS6a MS6_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS6b seg_drain VGP MS6_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS7a MS7_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS7b seg_drain VGP MS7_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS8a MS8_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS8b seg_drain VGP MS8_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS9a MS9_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS9b seg_drain VGP MS9_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS10a MS10_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS10b seg_drain VGP MS10_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS11a MS11_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS11b seg_drain VGP MS11_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS12a MS12_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS12b seg_drain VGP MS12_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS13a MS13_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS13b seg_drain VGP MS13_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS14a MS14_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS14b seg_drain VGP MS14_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS15a MS15_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMS15b seg_drain VGP MS15_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=32
XMH0 half_0 VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH1 half_1 VGP half_0 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH2 half_2 VGP half_1 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH3 half_3 VGP half_2 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH4 half_4 VGP half_3 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH5 half_5 VGP half_4 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH6 half_6 VGP half_5 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH7 half_7 VGP half_6 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH8 half_8 VGP half_7 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH9 half_9 VGP half_8 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH10 half_10 VGP half_9 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH11 half_11 VGP half_10 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH12 half_12 VGP half_11 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH13 half_13 VGP half_12 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH14 half_14 VGP half_13 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XMH15 half VGP half_14 VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XSS SEGD VSS seg_drain VDD sg13_hv_pmos w=0.5u l=0.45u ng=1 m=512
XCW1 OUTL VDD cparasitic C=60f
.ends array

.subckt casc_p VDD VGP S G D
XM1 D G S VDD sg13_hv_pmos w=20u l=0.5u ng=2 m=1
XM2 dummy_mid VGP VDD VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
XM3 S VGP dummy_mid VDD sg13_hv_pmos w=0.8u l=7u ng=1 m=1
.ends casc_p
