* Nodesets of the trim sweep bench at trim code 32
* Written by benches/blocks/loop_mirror_nodesets.tcl from the tt, ss_cold and ff_hot operating points.
* Each node is a quadratic in vdd through the three corners (3.0, 3.3 and 3.6 V).
.nodeset v(ibias)={0.7952-0.3224*(vdd-3.3)-0.1622*(vdd-3.3)**2}
.nodeset v(vbp)={2.3986+1.3816*(vdd-3.3)+0.2058*(vdd-3.3)**2}
.nodeset v(xbias.vg)={1.6331-0.7621*(vdd-3.3)-0.3883*(vdd-3.3)**2}
.nodeset v(xbias.stack)={0.7209-0.3508*(vdd-3.3)-0.1871*(vdd-3.3)**2}
.nodeset v(xbias.xcg.1)={1.6331-0.7621*(vdd-3.3)-0.3883*(vdd-3.3)**2}
.nodeset v(xbias.x)={3.2938+0.9939*(vdd-3.3)-0.0043*(vdd-3.3)**2}
.nodeset v(vbn)={0.7212-0.3509*(vdd-3.3)-0.1869*(vdd-3.3)**2}
.nodeset v(xbias.xcx.1)={3.2938+0.9939*(vdd-3.3)-0.0043*(vdd-3.3)**2}
.nodeset v(xbias.vcp)={1.5816+0.8969*(vdd-3.3)-0.1321*(vdd-3.3)**2}
.nodeset v(xbias.rc)={1.5272+1.7680*(vdd-3.3)+0.4153*(vdd-3.3)**2}
.nodeset v(dref)={2.6584+0.6270*(vdd-3.3)-0.2378*(vdd-3.3)**2}
.nodeset v(xbias.sink)={0.7638-0.3354*(vdd-3.3)-0.1901*(vdd-3.3)**2}
.nodeset v(xbias.xcc.1)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(vgp)={2.3069+1.3202*(vdd-3.3)+0.1624*(vdd-3.3)**2}
.nodeset v(xbias.su)={3.2980+0.9982*(vdd-3.3)-0.0013*(vdd-3.3)**2}
.nodeset v(xarray.mr_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ref_drain)={2.6597+0.6269*(vdd-3.3)-0.2369*(vdd-3.3)**2}
.nodeset v(xarray.mu0_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.bit0)={2.6591+0.6260*(vdd-3.3)-0.2373*(vdd-3.3)**2}
.nodeset v(outl)={2.6577+0.6260*(vdd-3.3)-0.2384*(vdd-3.3)**2}
.nodeset v(dmpl)={2.6579+0.6262*(vdd-3.3)-0.2381*(vdd-3.3)**2}
.nodeset v(xarray.mu1_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.bit1)={2.6591+0.6260*(vdd-3.3)-0.2373*(vdd-3.3)**2}
.nodeset v(xarray.mu2_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.bit2)={2.6591+0.6260*(vdd-3.3)-0.2373*(vdd-3.3)**2}
.nodeset v(xarray.mu3_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.bit3)={2.6591+0.6260*(vdd-3.3)-0.2373*(vdd-3.3)**2}
.nodeset v(xarray.mu4_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.bit4)={2.6591+0.6260*(vdd-3.3)-0.2373*(vdd-3.3)**2}
.nodeset v(xarray.mu5_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.bit5)={2.6591+0.6260*(vdd-3.3)-0.2373*(vdd-3.3)**2}
.nodeset v(xarray.mu6_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.bit6)={2.6591+0.6260*(vdd-3.3)-0.2373*(vdd-3.3)**2}
.nodeset v(xarray.mu7_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.bit7)={2.6591+0.6260*(vdd-3.3)-0.2373*(vdd-3.3)**2}
.nodeset v(xarray.mu8_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.bit8)={2.6591+0.6260*(vdd-3.3)-0.2373*(vdd-3.3)**2}
.nodeset v(xarray.ms0_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.seg_drain)={2.6591+0.6260*(vdd-3.3)-0.2372*(vdd-3.3)**2}
.nodeset v(xarray.ms1_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms2_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms3_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms4_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms5_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms6_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms7_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms8_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms9_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms10_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms11_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms12_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms13_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms14_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.ms15_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(segd)={2.6579+0.6262*(vdd-3.3)-0.2382*(vdd-3.3)**2}
.nodeset v(xarray.mf_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xarray.half_0)={3.2923+0.9961*(vdd-3.3)-0.0026*(vdd-3.3)**2}
.nodeset v(xarray.half_1)={3.2844+0.9921*(vdd-3.3)-0.0053*(vdd-3.3)**2}
.nodeset v(xarray.half_2)={3.2761+0.9879*(vdd-3.3)-0.0081*(vdd-3.3)**2}
.nodeset v(xarray.half_3)={3.2674+0.9834*(vdd-3.3)-0.0111*(vdd-3.3)**2}
.nodeset v(xarray.half_4)={3.2584+0.9788*(vdd-3.3)-0.0142*(vdd-3.3)**2}
.nodeset v(xarray.half_5)={3.2488+0.9738*(vdd-3.3)-0.0174*(vdd-3.3)**2}
.nodeset v(xarray.half_6)={3.2386+0.9685*(vdd-3.3)-0.0211*(vdd-3.3)**2}
.nodeset v(xarray.half_7)={3.2278+0.9628*(vdd-3.3)-0.0248*(vdd-3.3)**2}
.nodeset v(xarray.half_8)={3.2161+0.9567*(vdd-3.3)-0.0290*(vdd-3.3)**2}
.nodeset v(xarray.half_9)={3.2034+0.9499*(vdd-3.3)-0.0336*(vdd-3.3)**2}
.nodeset v(xarray.half_10)={3.1894+0.9423*(vdd-3.3)-0.0387*(vdd-3.3)**2}
.nodeset v(xarray.half_11)={3.1735+0.9336*(vdd-3.3)-0.0446*(vdd-3.3)**2}
.nodeset v(xarray.half_12)={3.1549+0.9231*(vdd-3.3)-0.0516*(vdd-3.3)**2}
.nodeset v(xarray.half_13)={3.1318+0.9096*(vdd-3.3)-0.0608*(vdd-3.3)**2}
.nodeset v(xarray.half_14)={3.0989+0.8893*(vdd-3.3)-0.0745*(vdd-3.3)**2}
.nodeset v(xarray.half)={2.6580+0.6261*(vdd-3.3)-0.2380*(vdd-3.3)**2}
.nodeset v(line)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xota_out.tail)={1.0789+0.6434*(vdd-3.3)-0.2481*(vdd-3.3)**2}
.nodeset v(xota_out.fa)={2.9834+0.8350*(vdd-3.3)-0.0989*(vdd-3.3)**2}
.nodeset v(xota_out.fb)={2.9846+0.8366*(vdd-3.3)-0.0983*(vdd-3.3)**2}
.nodeset v(xota_out.na)={0.7136-0.3785*(vdd-3.3)-0.1942*(vdd-3.3)**2}
.nodeset v(xota_out.vcp)={2.1069+1.2265*(vdd-3.3)+0.0967*(vdd-3.3)**2}
.nodeset v(outg)={1.9115+1.0917*(vdd-3.3)-0.0036*(vdd-3.3)**2}
.nodeset v(xota_out.vcn)={0.8845-0.2738*(vdd-3.3)-0.1028*(vdd-3.3)**2}
.nodeset v(xota_out.sa)={0.1921+0.0735*(vdd-3.3)+0.0814*(vdd-3.3)**2}
.nodeset v(xota_out.sb)={0.1998+0.0822*(vdd-3.3)+0.0830*(vdd-3.3)**2}
.nodeset v(xota_out.n0)={0.1257+0.0540*(vdd-3.3)+0.0549*(vdd-3.3)**2}
.nodeset v(xota_out.n1)={0.0706+0.0312*(vdd-3.3)+0.0311*(vdd-3.3)**2}
.nodeset v(xota_out.n2)={0.0315+0.0142*(vdd-3.3)+0.0140*(vdd-3.3)**2}
.nodeset v(xota_out.p0)={3.1098+0.9065*(vdd-3.3)-0.0612*(vdd-3.3)**2}
.nodeset v(xota_out.p1)={3.1902+0.9468*(vdd-3.3)-0.0345*(vdd-3.3)**2}
.nodeset v(xota_out.p2)={3.2502+0.9761*(vdd-3.3)-0.0154*(vdd-3.3)**2}
.nodeset v(xota_out.xc1.1)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xcasc_out.dummy_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xota_dmp.tail)={1.0790+0.6434*(vdd-3.3)-0.2480*(vdd-3.3)**2}
.nodeset v(xota_dmp.fa)={2.9834+0.8350*(vdd-3.3)-0.0989*(vdd-3.3)**2}
.nodeset v(xota_dmp.fb)={2.9842+0.8363*(vdd-3.3)-0.0986*(vdd-3.3)**2}
.nodeset v(xota_dmp.na)={0.7136-0.3785*(vdd-3.3)-0.1942*(vdd-3.3)**2}
.nodeset v(xota_dmp.vcp)={2.1069+1.2265*(vdd-3.3)+0.0967*(vdd-3.3)**2}
.nodeset v(dmpg)={1.5182+0.8896*(vdd-3.3)-0.1662*(vdd-3.3)**2}
.nodeset v(xota_dmp.vcn)={0.8845-0.2738*(vdd-3.3)-0.1028*(vdd-3.3)**2}
.nodeset v(xota_dmp.sa)={0.1921+0.0735*(vdd-3.3)+0.0814*(vdd-3.3)**2}
.nodeset v(xota_dmp.sb)={0.1975+0.0815*(vdd-3.3)+0.0819*(vdd-3.3)**2}
.nodeset v(xota_dmp.n0)={0.1257+0.0540*(vdd-3.3)+0.0549*(vdd-3.3)**2}
.nodeset v(xota_dmp.n1)={0.0706+0.0312*(vdd-3.3)+0.0311*(vdd-3.3)**2}
.nodeset v(xota_dmp.n2)={0.0315+0.0142*(vdd-3.3)+0.0140*(vdd-3.3)**2}
.nodeset v(xota_dmp.p0)={3.1098+0.9065*(vdd-3.3)-0.0612*(vdd-3.3)**2}
.nodeset v(xota_dmp.p1)={3.1902+0.9468*(vdd-3.3)-0.0345*(vdd-3.3)**2}
.nodeset v(xota_dmp.p2)={3.2502+0.9761*(vdd-3.3)-0.0154*(vdd-3.3)**2}
.nodeset v(xota_dmp.xc1.1)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xcasc_dmp.dummy_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(xota_seg.tail)={1.0790+0.6434*(vdd-3.3)-0.2480*(vdd-3.3)**2}
.nodeset v(xota_seg.fa)={2.9834+0.8350*(vdd-3.3)-0.0989*(vdd-3.3)**2}
.nodeset v(xota_seg.fb)={2.9842+0.8363*(vdd-3.3)-0.0986*(vdd-3.3)**2}
.nodeset v(xota_seg.na)={0.7136-0.3785*(vdd-3.3)-0.1942*(vdd-3.3)**2}
.nodeset v(xota_seg.vcp)={2.1069+1.2265*(vdd-3.3)+0.0967*(vdd-3.3)**2}
.nodeset v(segg)={1.5135+0.8907*(vdd-3.3)-0.1661*(vdd-3.3)**2}
.nodeset v(xota_seg.vcn)={0.8845-0.2738*(vdd-3.3)-0.1028*(vdd-3.3)**2}
.nodeset v(xota_seg.sa)={0.1921+0.0735*(vdd-3.3)+0.0814*(vdd-3.3)**2}
.nodeset v(xota_seg.sb)={0.1974+0.0815*(vdd-3.3)+0.0819*(vdd-3.3)**2}
.nodeset v(xota_seg.n0)={0.1257+0.0540*(vdd-3.3)+0.0549*(vdd-3.3)**2}
.nodeset v(xota_seg.n1)={0.0706+0.0312*(vdd-3.3)+0.0311*(vdd-3.3)**2}
.nodeset v(xota_seg.n2)={0.0315+0.0142*(vdd-3.3)+0.0140*(vdd-3.3)**2}
.nodeset v(xota_seg.p0)={3.1098+0.9065*(vdd-3.3)-0.0612*(vdd-3.3)**2}
.nodeset v(xota_seg.p1)={3.1902+0.9468*(vdd-3.3)-0.0345*(vdd-3.3)**2}
.nodeset v(xota_seg.p2)={3.2502+0.9761*(vdd-3.3)-0.0154*(vdd-3.3)**2}
.nodeset v(xota_seg.xc1.1)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(seg)={0.9221-0.2876*(vdd-3.3)-0.0851*(vdd-3.3)**2}
.nodeset v(xcasc_seg.dummy_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(in)={0.9221-0.2876*(vdd-3.3)-0.0851*(vdd-3.3)**2}
.nodeset v(vref)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(sum_feed)={1.5989+0.4997*(vdd-3.3)-0.0002*(vdd-3.3)**2}
.nodeset v(sum)={1.5989+0.4997*(vdd-3.3)-0.0002*(vdd-3.3)**2}
.nodeset v(msb_drive)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(msb)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(msbb_drive)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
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
.nodeset v(d1)={0.4437+0.1939*(vdd-3.3)+0.1930*(vdd-3.3)**2}
.nodeset v(xsink.casc)={1.3297-0.0597*(vdd-3.3)+0.1199*(vdd-3.3)**2}
.nodeset v(xsink.pref)={2.3857+1.3686*(vdd-3.3)+0.2012*(vdd-3.3)**2}
.nodeset v(xsink.casc_0)={0.3332+0.1750*(vdd-3.3)+0.1590*(vdd-3.3)**2}
.nodeset v(xsink.casc_1)={0.2326+0.1270*(vdd-3.3)+0.1122*(vdd-3.3)**2}
.nodeset v(xsink.casc_2)={0.1590+0.0892*(vdd-3.3)+0.0771*(vdd-3.3)**2}
.nodeset v(xsink.casc_3)={0.0987+0.0565*(vdd-3.3)+0.0480*(vdd-3.3)**2}
.nodeset v(xsink.casc_4)={0.0465+0.0271*(vdd-3.3)+0.0226*(vdd-3.3)**2}
.nodeset v(d2)={0.4440+0.1945*(vdd-3.3)+0.1936*(vdd-3.3)**2}
.nodeset v(xsink.cascode_drain)={1.5884+0.5007*(vdd-3.3)-0.0130*(vdd-3.3)**2}
.nodeset v(casg_l)={1.3957-0.0408*(vdd-3.3)+0.1459*(vdd-3.3)**2}
.nodeset v(xsink.trim0_0)={0.2485+0.1047*(vdd-3.3)+0.1153*(vdd-3.3)**2}
.nodeset v(xsink.trim0_1)={0.2142+0.0893*(vdd-3.3)+0.0992*(vdd-3.3)**2}
.nodeset v(xsink.trim0_2)={0.1906+0.0793*(vdd-3.3)+0.0882*(vdd-3.3)**2}
.nodeset v(xsink.trim0_3)={0.1719+0.0716*(vdd-3.3)+0.0795*(vdd-3.3)**2}
.nodeset v(xsink.trim0_4)={0.1561+0.0651*(vdd-3.3)+0.0723*(vdd-3.3)**2}
.nodeset v(xsink.trim0_5)={0.1422+0.0595*(vdd-3.3)+0.0659*(vdd-3.3)**2}
.nodeset v(xsink.trim0_6)={0.1298+0.0545*(vdd-3.3)+0.0602*(vdd-3.3)**2}
.nodeset v(xsink.trim0_7)={0.1184+0.0499*(vdd-3.3)+0.0550*(vdd-3.3)**2}
.nodeset v(xsink.trim0_8)={0.1079+0.0457*(vdd-3.3)+0.0501*(vdd-3.3)**2}
.nodeset v(xsink.trim0_9)={0.0981+0.0417*(vdd-3.3)+0.0456*(vdd-3.3)**2}
.nodeset v(xsink.trim0_10)={0.0889+0.0379*(vdd-3.3)+0.0414*(vdd-3.3)**2}
.nodeset v(xsink.trim0_11)={0.0803+0.0343*(vdd-3.3)+0.0374*(vdd-3.3)**2}
.nodeset v(xsink.trim0_12)={0.0721+0.0309*(vdd-3.3)+0.0336*(vdd-3.3)**2}
.nodeset v(xsink.trim0_13)={0.0642+0.0277*(vdd-3.3)+0.0300*(vdd-3.3)**2}
.nodeset v(xsink.trim0_14)={0.0567+0.0245*(vdd-3.3)+0.0265*(vdd-3.3)**2}
.nodeset v(xsink.trim0_15)={0.0495+0.0215*(vdd-3.3)+0.0231*(vdd-3.3)**2}
.nodeset v(xsink.trim0_16)={0.0426+0.0185*(vdd-3.3)+0.0199*(vdd-3.3)**2}
.nodeset v(xsink.trim0_17)={0.0359+0.0157*(vdd-3.3)+0.0168*(vdd-3.3)**2}
.nodeset v(xsink.trim0_18)={0.0295+0.0129*(vdd-3.3)+0.0138*(vdd-3.3)**2}
.nodeset v(xsink.trim0_19)={0.0232+0.0102*(vdd-3.3)+0.0109*(vdd-3.3)**2}
.nodeset v(xsink.trim0_20)={0.0172+0.0076*(vdd-3.3)+0.0081*(vdd-3.3)**2}
.nodeset v(xsink.trim0_21)={0.0113+0.0050*(vdd-3.3)+0.0053*(vdd-3.3)**2}
.nodeset v(xsink.trim0_22)={0.0056+0.0025*(vdd-3.3)+0.0026*(vdd-3.3)**2}
.nodeset v(xsink.trim1_0)={0.2148+0.0892*(vdd-3.3)+0.0986*(vdd-3.3)**2}
.nodeset v(xsink.trim1_1)={0.1722+0.0715*(vdd-3.3)+0.0792*(vdd-3.3)**2}
.nodeset v(xsink.trim1_2)={0.1424+0.0595*(vdd-3.3)+0.0657*(vdd-3.3)**2}
.nodeset v(xsink.trim1_3)={0.1186+0.0499*(vdd-3.3)+0.0548*(vdd-3.3)**2}
.nodeset v(xsink.trim1_4)={0.0982+0.0417*(vdd-3.3)+0.0455*(vdd-3.3)**2}
.nodeset v(xsink.trim1_5)={0.0804+0.0343*(vdd-3.3)+0.0373*(vdd-3.3)**2}
.nodeset v(xsink.trim1_6)={0.0643+0.0277*(vdd-3.3)+0.0299*(vdd-3.3)**2}
.nodeset v(xsink.trim1_7)={0.0496+0.0215*(vdd-3.3)+0.0231*(vdd-3.3)**2}
.nodeset v(xsink.trim1_8)={0.0360+0.0157*(vdd-3.3)+0.0168*(vdd-3.3)**2}
.nodeset v(xsink.trim1_9)={0.0232+0.0102*(vdd-3.3)+0.0109*(vdd-3.3)**2}
.nodeset v(xsink.trim1_10)={0.0113+0.0050*(vdd-3.3)+0.0053*(vdd-3.3)**2}
.nodeset v(xsink.trim2_0)={0.1725+0.0717*(vdd-3.3)+0.0786*(vdd-3.3)**2}
.nodeset v(xsink.trim2_1)={0.1187+0.0500*(vdd-3.3)+0.0545*(vdd-3.3)**2}
.nodeset v(xsink.trim2_2)={0.0804+0.0344*(vdd-3.3)+0.0371*(vdd-3.3)**2}
.nodeset v(xsink.trim2_3)={0.0496+0.0215*(vdd-3.3)+0.0230*(vdd-3.3)**2}
.nodeset v(xsink.trim2_4)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim3_0)={0.1725+0.0717*(vdd-3.3)+0.0786*(vdd-3.3)**2}
.nodeset v(xsink.trim3_1)={0.1187+0.0500*(vdd-3.3)+0.0545*(vdd-3.3)**2}
.nodeset v(xsink.trim3_2)={0.0804+0.0344*(vdd-3.3)+0.0371*(vdd-3.3)**2}
.nodeset v(xsink.trim3_3)={0.0496+0.0215*(vdd-3.3)+0.0230*(vdd-3.3)**2}
.nodeset v(xsink.trim3_4)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim4_0)={0.1725+0.0717*(vdd-3.3)+0.0786*(vdd-3.3)**2}
.nodeset v(xsink.trim4_1)={0.1187+0.0500*(vdd-3.3)+0.0545*(vdd-3.3)**2}
.nodeset v(xsink.trim4_2)={0.0804+0.0344*(vdd-3.3)+0.0371*(vdd-3.3)**2}
.nodeset v(xsink.trim4_3)={0.0496+0.0215*(vdd-3.3)+0.0230*(vdd-3.3)**2}
.nodeset v(xsink.trim4_4)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim5_0)={0.1702+0.0719*(vdd-3.3)+0.0790*(vdd-3.3)**2}
.nodeset v(xsink.trim5_1)={0.1175+0.0501*(vdd-3.3)+0.0547*(vdd-3.3)**2}
.nodeset v(xsink.trim5_2)={0.0797+0.0345*(vdd-3.3)+0.0372*(vdd-3.3)**2}
.nodeset v(xsink.trim5_3)={0.0492+0.0215*(vdd-3.3)+0.0231*(vdd-3.3)**2}
.nodeset v(xsink.trim5_4)={0.0231+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.ota_tail)={1.6940+0.0049*(vdd-3.3)-0.0564*(vdd-3.3)**2}
.nodeset v(xsink.ota_fa)={0.2057+0.0776*(vdd-3.3)+0.0821*(vdd-3.3)**2}
.nodeset v(xsink.ota_fb)={0.1999+0.0701*(vdd-3.3)+0.0822*(vdd-3.3)**2}
.nodeset v(xsink.ota_na)={2.4058+1.3675*(vdd-3.3)+0.1988*(vdd-3.3)**2}
.nodeset v(xsink.ota_vcn)={0.8845-0.2738*(vdd-3.3)-0.1028*(vdd-3.3)**2}
.nodeset v(casg_d)={1.3957-0.0408*(vdd-3.3)+0.1459*(vdd-3.3)**2}
.nodeset v(xsink.ota_vcp)={2.1069+1.2265*(vdd-3.3)+0.0967*(vdd-3.3)**2}
.nodeset v(xsink.ota_sa)={2.9807+0.8457*(vdd-3.3)-0.0943*(vdd-3.3)**2}
.nodeset v(xsink.ota_sb)={2.9797+0.8439*(vdd-3.3)-0.0956*(vdd-3.3)**2}
.nodeset v(xsink.ota_n0)={0.1257+0.0540*(vdd-3.3)+0.0549*(vdd-3.3)**2}
.nodeset v(xsink.ota_n1)={0.0706+0.0312*(vdd-3.3)+0.0311*(vdd-3.3)**2}
.nodeset v(xsink.ota_n2)={0.0315+0.0142*(vdd-3.3)+0.0140*(vdd-3.3)**2}
.nodeset v(xsink.ota_p0)={3.1098+0.9065*(vdd-3.3)-0.0612*(vdd-3.3)**2}
.nodeset v(xsink.ota_p1)={3.1902+0.9468*(vdd-3.3)-0.0345*(vdd-3.3)**2}
.nodeset v(xsink.ota_p2)={3.2502+0.9761*(vdd-3.3)-0.0154*(vdd-3.3)**2}
