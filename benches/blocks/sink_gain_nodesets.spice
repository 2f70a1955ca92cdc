* Nodesets of the sink_gain bench at trim code 32
* Written by benches/blocks/loop_mirror_nodesets.tcl from the tt, ss_cold and ff_hot operating points.
* Each node is a quadratic in vdd through the three corners (3.0, 3.3 and 3.6 V).
.nodeset v(vbn)={0.7205-0.3518*(vdd-3.3)-0.1878*(vdd-3.3)**2}
.nodeset v(vbp)={2.3987+1.3817*(vdd-3.3)+0.2059*(vdd-3.3)**2}
.nodeset v(in)={0.9220-0.2885*(vdd-3.3)-0.0859*(vdd-3.3)**2}
.nodeset v(sum)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(msb)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(msbb)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(t0)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(t1)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(t2)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(t3)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(t4)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(t5)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(tb0)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(tb1)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(tb2)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(tb3)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(tb4)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(tb5)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xsink.ota_fb)={0.2003+0.0708*(vdd-3.3)+0.0828*(vdd-3.3)**2}
.nodeset v(xsink.casc_2)={0.1585+0.0884*(vdd-3.3)+0.0763*(vdd-3.3)**2}
.nodeset v(xsink.casc)={1.3272-0.0632*(vdd-3.3)+0.1165*(vdd-3.3)**2}
.nodeset v(xsink.casc_1)={0.2319+0.1258*(vdd-3.3)+0.1111*(vdd-3.3)**2}
.nodeset v(xsink.ota_n0)={0.1257+0.0540*(vdd-3.3)+0.0548*(vdd-3.3)**2}
.nodeset v(xsink.ota_vcn)={0.8843-0.2739*(vdd-3.3)-0.1030*(vdd-3.3)**2}
.nodeset v(xsink.trim1_1)={0.1722+0.0712*(vdd-3.3)+0.0789*(vdd-3.3)**2}
.nodeset v(xsink.trim1_0)={0.2148+0.0887*(vdd-3.3)+0.0982*(vdd-3.3)**2}
.nodeset v(xsink.trim1_10)={0.0113+0.0050*(vdd-3.3)+0.0053*(vdd-3.3)**2}
.nodeset v(xsink.trim4_4)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim5_4)={0.0231+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.ota_n2)={0.0315+0.0142*(vdd-3.3)+0.0140*(vdd-3.3)**2}
.nodeset v(xsink.ota_n1)={0.0706+0.0311*(vdd-3.3)+0.0311*(vdd-3.3)**2}
.nodeset v(xsink.trim5_3)={0.0492+0.0214*(vdd-3.3)+0.0229*(vdd-3.3)**2}
.nodeset v(xsink.trim5_2)={0.0797+0.0343*(vdd-3.3)+0.0371*(vdd-3.3)**2}
.nodeset v(d2)={0.4420+0.1921*(vdd-3.3)+0.1915*(vdd-3.3)**2}
.nodeset v(xsink.ota_tail)={1.6925+0.0030*(vdd-3.3)-0.0581*(vdd-3.3)**2}
.nodeset v(d1)={0.4418+0.1916*(vdd-3.3)+0.1909*(vdd-3.3)**2}
.nodeset v(xsink.ota_fa)={0.2062+0.0784*(vdd-3.3)+0.0827*(vdd-3.3)**2}
.nodeset v(xsink.trim1_7)={0.0496+0.0214*(vdd-3.3)+0.0230*(vdd-3.3)**2}
.nodeset v(xsink.trim1_6)={0.0643+0.0275*(vdd-3.3)+0.0298*(vdd-3.3)**2}
.nodeset v(xsink.ota_sa)={2.9813+0.8465*(vdd-3.3)-0.0937*(vdd-3.3)**2}
.nodeset v(xsink.ota_vcp)={2.1089+1.2291*(vdd-3.3)+0.0989*(vdd-3.3)**2}
.nodeset v(xsink.ota_na)={2.4077+1.3702*(vdd-3.3)+0.2012*(vdd-3.3)**2}
.nodeset v(xsink.trim1_5)={0.0804+0.0342*(vdd-3.3)+0.0371*(vdd-3.3)**2}
.nodeset v(xsink.trim1_4)={0.0982+0.0415*(vdd-3.3)+0.0453*(vdd-3.3)**2}
.nodeset v(xsink.trim3_4)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim4_2)={0.0804+0.0342*(vdd-3.3)+0.0370*(vdd-3.3)**2}
.nodeset v(xsink.trim4_1)={0.1186+0.0498*(vdd-3.3)+0.0542*(vdd-3.3)**2}
.nodeset v(xsink.trim0_22)={0.0056+0.0025*(vdd-3.3)+0.0026*(vdd-3.3)**2}
.nodeset v(xsink.trim4_0)={0.1725+0.0714*(vdd-3.3)+0.0783*(vdd-3.3)**2}
.nodeset v(xsink.trim4_3)={0.0496+0.0214*(vdd-3.3)+0.0229*(vdd-3.3)**2}
.nodeset v(xsink.trim2_4)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim2_3)={0.0496+0.0214*(vdd-3.3)+0.0229*(vdd-3.3)**2}
.nodeset v(xsink.trim1_3)={0.1185+0.0497*(vdd-3.3)+0.0546*(vdd-3.3)**2}
.nodeset v(xsink.pref)={2.3867+1.3701*(vdd-3.3)+0.2025*(vdd-3.3)**2}
.nodeset v(xsink.trim1_2)={0.1424+0.0592*(vdd-3.3)+0.0654*(vdd-3.3)**2}
.nodeset v(xsink.trim5_1)={0.1175+0.0499*(vdd-3.3)+0.0544*(vdd-3.3)**2}
.nodeset v(xsink.trim5_0)={0.1702+0.0716*(vdd-3.3)+0.0786*(vdd-3.3)**2}
.nodeset v(xsink.casc_0)={0.3322+0.1734*(vdd-3.3)+0.1575*(vdd-3.3)**2}
.nodeset v(xsink.cascode_drain)={1.6386+0.5028*(vdd-3.3)-0.0159*(vdd-3.3)**2}
.nodeset v(xsink.trim3_3)={0.0496+0.0214*(vdd-3.3)+0.0229*(vdd-3.3)**2}
.nodeset v(xsink.trim3_2)={0.0804+0.0343*(vdd-3.3)+0.0370*(vdd-3.3)**2}
.nodeset v(xsink.trim0_17)={0.0359+0.0156*(vdd-3.3)+0.0167*(vdd-3.3)**2}
.nodeset v(xsink.trim0_16)={0.0426+0.0184*(vdd-3.3)+0.0198*(vdd-3.3)**2}
.nodeset v(xsink.trim0_13)={0.0642+0.0275*(vdd-3.3)+0.0298*(vdd-3.3)**2}
.nodeset v(xsink.trim0_12)={0.0720+0.0308*(vdd-3.3)+0.0335*(vdd-3.3)**2}
.nodeset v(xsink.trim0_21)={0.0113+0.0050*(vdd-3.3)+0.0053*(vdd-3.3)**2}
.nodeset v(xsink.ota_sb)={2.9803+0.8447*(vdd-3.3)-0.0948*(vdd-3.3)**2}
.nodeset v(casg)={1.3927-0.0443*(vdd-3.3)+0.1427*(vdd-3.3)**2}
.nodeset v(xsink.trim1_9)={0.0232+0.0101*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim1_8)={0.0360+0.0156*(vdd-3.3)+0.0167*(vdd-3.3)**2}
.nodeset v(xsink.trim0_3)={0.1719+0.0712*(vdd-3.3)+0.0792*(vdd-3.3)**2}
.nodeset v(xsink.trim0_2)={0.1906+0.0789*(vdd-3.3)+0.0878*(vdd-3.3)**2}
.nodeset v(xsink.trim0_0)={0.2485+0.1043*(vdd-3.3)+0.1149*(vdd-3.3)**2}
.nodeset v(xsink.trim2_2)={0.0804+0.0343*(vdd-3.3)+0.0370*(vdd-3.3)**2}
.nodeset v(xsink.trim3_1)={0.1187+0.0498*(vdd-3.3)+0.0543*(vdd-3.3)**2}
.nodeset v(xsink.trim3_0)={0.1725+0.0714*(vdd-3.3)+0.0783*(vdd-3.3)**2}
.nodeset v(xsink.trim0_1)={0.2142+0.0888*(vdd-3.3)+0.0988*(vdd-3.3)**2}
.nodeset v(xsink.trim0_15)={0.0495+0.0214*(vdd-3.3)+0.0230*(vdd-3.3)**2}
.nodeset v(xsink.trim0_14)={0.0567+0.0244*(vdd-3.3)+0.0264*(vdd-3.3)**2}
.nodeset v(xsink.casc_4)={0.0463+0.0268*(vdd-3.3)+0.0224*(vdd-3.3)**2}
.nodeset v(xsink.casc_3)={0.0983+0.0560*(vdd-3.3)+0.0475*(vdd-3.3)**2}
.nodeset v(xsink.trim0_5)={0.1422+0.0592*(vdd-3.3)+0.0656*(vdd-3.3)**2}
.nodeset v(xsink.trim0_4)={0.1561+0.0648*(vdd-3.3)+0.0720*(vdd-3.3)**2}
.nodeset v(xsink.trim0_9)={0.0981+0.0415*(vdd-3.3)+0.0454*(vdd-3.3)**2}
.nodeset v(xsink.trim0_8)={0.1079+0.0454*(vdd-3.3)+0.0499*(vdd-3.3)**2}
.nodeset v(xsink.trim0_6)={0.1297+0.0542*(vdd-3.3)+0.0599*(vdd-3.3)**2}
.nodeset v(xsink.trim2_1)={0.1187+0.0498*(vdd-3.3)+0.0543*(vdd-3.3)**2}
.nodeset v(xsink.trim2_0)={0.1725+0.0714*(vdd-3.3)+0.0783*(vdd-3.3)**2}
.nodeset v(xsink.trim0_7)={0.1184+0.0497*(vdd-3.3)+0.0547*(vdd-3.3)**2}
.nodeset v(xsink.trim0_11)={0.0803+0.0342*(vdd-3.3)+0.0372*(vdd-3.3)**2}
.nodeset v(xsink.trim0_10)={0.0889+0.0377*(vdd-3.3)+0.0412*(vdd-3.3)**2}
.nodeset v(xsink.trim0_18)={0.0295+0.0128*(vdd-3.3)+0.0137*(vdd-3.3)**2}
.nodeset v(xsink.ota_p0)={3.1104+0.9073*(vdd-3.3)-0.0603*(vdd-3.3)**2}
.nodeset v(xsink.ota_p2)={3.2504+0.9763*(vdd-3.3)-0.0153*(vdd-3.3)**2}
.nodeset v(xsink.ota_p1)={3.1906+0.9473*(vdd-3.3)-0.0342*(vdd-3.3)**2}
.nodeset v(xsink.trim0_19)={0.0232+0.0101*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim0_20)={0.0172+0.0075*(vdd-3.3)+0.0080*(vdd-3.3)**2}
