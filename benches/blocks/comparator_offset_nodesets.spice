* Nodesets of the comparator_offset bench at trim code 32
* Written by benches/blocks/loop_mirror_nodesets.tcl from the tt, ss_cold and ff_hot operating points.
* Each node is a quadratic in vdd through the three corners (3.0, 3.3 and 3.6 V).
.nodeset v(vddl)={1.2000+0.4000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(ibias)={0.7952-0.3224*(vdd-3.3)-0.1622*(vdd-3.3)**2}
.nodeset v(vref_source)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(vref)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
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
.nodeset v(ref_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(ref_drain)={2.6597+0.6269*(vdd-3.3)-0.2369*(vdd-3.3)**2}
.nodeset v(high_source)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(low_source)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(ci)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(cib)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(fs_logic)={1.2000+0.4000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(fs_in)={1.2000+0.4000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xlfs.in_bar)={0.0000+0.0000*(vdd-3.3)+0.0001*(vdd-3.3)**2}
.nodeset v(xlfs.latch_bar)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xlfs.latch)={3.3000+1.0000*(vdd-3.3)-0.0001*(vdd-3.3)**2}
.nodeset v(fs)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(fsb)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xlfs.xcu.1)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xlfs.xcd.1)={3.3000+1.0000*(vdd-3.3)-0.0001*(vdd-3.3)**2}
.nodeset v(clk_logic)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(clk_in)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xlclk.in_bar)={1.2000+0.4000*(vdd-3.3)-0.0001*(vdd-3.3)**2}
.nodeset v(xlclk.latch_bar)={3.3000+1.0000*(vdd-3.3)-0.0001*(vdd-3.3)**2}
.nodeset v(xlclk.latch)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(cmpclk)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(cmpclkb)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xlclk.xcu.1)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xlclk.xcd.1)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xamp.tail)={2.5540+0.1178*(vdd-3.3)-0.2067*(vdd-3.3)**2}
.nodeset v(xamp.fl)={0.1810+0.0336*(vdd-3.3)+0.0638*(vdd-3.3)**2}
.nodeset v(inn)={1.6501+0.5006*(vdd-3.3)+0.0016*(vdd-3.3)**2}
.nodeset v(xamp.fr)={0.1815+0.0345*(vdd-3.3)+0.0662*(vdd-3.3)**2}
.nodeset v(xamp.yl)={0.6386-0.3585*(vdd-3.3)-0.2056*(vdd-3.3)**2}
.nodeset v(xamp.vcn)={0.9622-0.2713*(vdd-3.3)-0.0710*(vdd-3.3)**2}
.nodeset v(xamp.gn)={0.6886-0.3422*(vdd-3.3)-0.1748*(vdd-3.3)**2}
.nodeset v(xamp.tl)={3.0746+0.8842*(vdd-3.3)-0.0662*(vdd-3.3)**2}
.nodeset v(xamp.xl)={2.2973+1.3119*(vdd-3.3)+0.1517*(vdd-3.3)**2}
.nodeset v(xamp.tr)={3.0750+0.8868*(vdd-3.3)-0.0594*(vdd-3.3)**2}
.nodeset v(xamp.vcp)={2.1021+1.2091*(vdd-3.3)+0.0869*(vdd-3.3)**2}
.nodeset v(xamp.gp)={2.5694+1.4469*(vdd-3.3)+0.2747*(vdd-3.3)**2}
.nodeset v(xamp.vabp)={1.3960+2.0203*(vdd-3.3)+0.5411*(vdd-3.3)**2}
.nodeset v(xamp.vabn)={1.5689-0.7176*(vdd-3.3)-0.3699*(vdd-3.3)**2}
.nodeset v(outa)={1.6482+0.5018*(vdd-3.3)+0.0021*(vdd-3.3)**2}
.nodeset v(xamp.xcc1.1)={1.6482+0.5018*(vdd-3.3)+0.0021*(vdd-3.3)**2}
.nodeset v(xamp.xcc2.1)={1.6482+0.5018*(vdd-3.3)+0.0021*(vdd-3.3)**2}
.nodeset v(xamp.an1)={0.6720-0.3449*(vdd-3.3)-0.1823*(vdd-3.3)**2}
.nodeset v(xamp.ap1)={2.5891+1.4751*(vdd-3.3)+0.2645*(vdd-3.3)**2}
.nodeset v(out)={1.6482+0.5018*(vdd-3.3)+0.0021*(vdd-3.3)**2}
.nodeset v(xfb.rx)={1.6501+0.5006*(vdd-3.3)+0.0016*(vdd-3.3)**2}
.nodeset v(xfb.xrf.dt)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xfb.xcf.1)={1.6482+0.5018*(vdd-3.3)+0.0021*(vdd-3.3)**2}
.nodeset v(sum)={1.6502+0.5006*(vdd-3.3)+0.0016*(vdd-3.3)**2}
.nodeset v(xfb.ct)={1.6502+0.5006*(vdd-3.3)+0.0016*(vdd-3.3)**2}
.nodeset v(xfb.xcint.1)={1.6502+0.5006*(vdd-3.3)+0.0016*(vdd-3.3)**2}
.nodeset v(xcmp.tl)={1.2916-0.4173*(vdd-3.3)+2.7078*(vdd-3.3)**2}
.nodeset v(xcmp.xp)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xcmp.xn)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xcmp.om)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xcmp.op)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xcmp.omb)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xcmp.opb)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xcmp.sn)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(xcmp.rn)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(q)={3.3000+6.0000*(vdd-3.3)-16.6667*(vdd-3.3)**2}
.nodeset v(xcmp.qb)={0.0000-5.0000*(vdd-3.3)+16.6667*(vdd-3.3)**2}
.nodeset v(xcmp.s1)={2.7206+4.9474*(vdd-3.3)-13.7377*(vdd-3.3)**2}
.nodeset v(xcmp.s2)={0.0000-3.9111*(vdd-3.3)+13.0369*(vdd-3.3)**2}
.nodeset v(xlcomp.in_bar)={0.0000-1.8000*(vdd-3.3)+6.0000*(vdd-3.3)**2}
.nodeset v(comp)={1.2000+2.2000*(vdd-3.3)-6.0001*(vdd-3.3)**2}
.nodeset v(outl)={2.6579+0.6261*(vdd-3.3)-0.2381*(vdd-3.3)**2}
.nodeset v(xota_out.tail)={1.0790+0.6434*(vdd-3.3)-0.2480*(vdd-3.3)**2}
.nodeset v(xota_out.fa)={2.9834+0.8350*(vdd-3.3)-0.0988*(vdd-3.3)**2}
.nodeset v(xota_out.fb)={2.9842+0.8363*(vdd-3.3)-0.0986*(vdd-3.3)**2}
.nodeset v(xota_out.na)={0.7136-0.3785*(vdd-3.3)-0.1942*(vdd-3.3)**2}
.nodeset v(xota_out.vcp)={2.1069+1.2265*(vdd-3.3)+0.0967*(vdd-3.3)**2}
.nodeset v(outg)={1.5083+0.8849*(vdd-3.3)-0.1686*(vdd-3.3)**2}
.nodeset v(xota_out.vcn)={0.8845-0.2738*(vdd-3.3)-0.1028*(vdd-3.3)**2}
.nodeset v(xota_out.sa)={0.1921+0.0735*(vdd-3.3)+0.0814*(vdd-3.3)**2}
.nodeset v(xota_out.sb)={0.1974+0.0815*(vdd-3.3)+0.0819*(vdd-3.3)**2}
.nodeset v(xota_out.n0)={0.1257+0.0540*(vdd-3.3)+0.0549*(vdd-3.3)**2}
.nodeset v(xota_out.n1)={0.0706+0.0312*(vdd-3.3)+0.0311*(vdd-3.3)**2}
.nodeset v(xota_out.n2)={0.0315+0.0142*(vdd-3.3)+0.0140*(vdd-3.3)**2}
.nodeset v(xota_out.p0)={3.1098+0.9065*(vdd-3.3)-0.0612*(vdd-3.3)**2}
.nodeset v(xota_out.p1)={3.1902+0.9468*(vdd-3.3)-0.0345*(vdd-3.3)**2}
.nodeset v(xota_out.p2)={3.2502+0.9761*(vdd-3.3)-0.0154*(vdd-3.3)**2}
.nodeset v(xota_out.xc1.1)={3.3000+1.0000*(vdd-3.3)+0.0000*(vdd-3.3)**2}
.nodeset v(line_drain)={1.6502+0.5006*(vdd-3.3)+0.0016*(vdd-3.3)**2}
.nodeset v(xcasc_out.dummy_mid)={3.2284+0.9632*(vdd-3.3)-0.0247*(vdd-3.3)**2}
.nodeset v(in)={0.9223-0.2884*(vdd-3.3)-0.0857*(vdd-3.3)**2}
.nodeset v(sink_out)={1.6502+0.5006*(vdd-3.3)+0.0016*(vdd-3.3)**2}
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
.nodeset v(xsink.ota_fb)={0.1999+0.0701*(vdd-3.3)+0.0822*(vdd-3.3)**2}
.nodeset v(xsink.casc_2)={0.1590+0.0892*(vdd-3.3)+0.0771*(vdd-3.3)**2}
.nodeset v(xsink.casc)={1.3297-0.0597*(vdd-3.3)+0.1199*(vdd-3.3)**2}
.nodeset v(xsink.casc_1)={0.2326+0.1270*(vdd-3.3)+0.1122*(vdd-3.3)**2}
.nodeset v(xsink.ota_n0)={0.1257+0.0540*(vdd-3.3)+0.0549*(vdd-3.3)**2}
.nodeset v(xsink.ota_vcn)={0.8845-0.2738*(vdd-3.3)-0.1028*(vdd-3.3)**2}
.nodeset v(xsink.trim1_1)={0.1723+0.0712*(vdd-3.3)+0.0790*(vdd-3.3)**2}
.nodeset v(xsink.trim1_0)={0.2149+0.0888*(vdd-3.3)+0.0983*(vdd-3.3)**2}
.nodeset v(xsink.trim1_10)={0.0113+0.0050*(vdd-3.3)+0.0053*(vdd-3.3)**2}
.nodeset v(xsink.trim4_4)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim5_4)={0.0231+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.ota_n2)={0.0315+0.0142*(vdd-3.3)+0.0140*(vdd-3.3)**2}
.nodeset v(xsink.ota_n1)={0.0706+0.0312*(vdd-3.3)+0.0311*(vdd-3.3)**2}
.nodeset v(xsink.trim5_3)={0.0492+0.0215*(vdd-3.3)+0.0230*(vdd-3.3)**2}
.nodeset v(xsink.trim5_2)={0.0798+0.0343*(vdd-3.3)+0.0371*(vdd-3.3)**2}
.nodeset v(d2)={0.4439+0.1948*(vdd-3.3)+0.1939*(vdd-3.3)**2}
.nodeset v(xsink.ota_tail)={1.6939+0.0052*(vdd-3.3)-0.0563*(vdd-3.3)**2}
.nodeset v(d1)={0.4436+0.1942*(vdd-3.3)+0.1933*(vdd-3.3)**2}
.nodeset v(xsink.ota_fa)={0.2057+0.0776*(vdd-3.3)+0.0821*(vdd-3.3)**2}
.nodeset v(xsink.trim1_7)={0.0496+0.0214*(vdd-3.3)+0.0230*(vdd-3.3)**2}
.nodeset v(xsink.trim1_6)={0.0643+0.0275*(vdd-3.3)+0.0298*(vdd-3.3)**2}
.nodeset v(xsink.ota_sa)={2.9807+0.8457*(vdd-3.3)-0.0943*(vdd-3.3)**2}
.nodeset v(xsink.ota_vcp)={2.1069+1.2265*(vdd-3.3)+0.0967*(vdd-3.3)**2}
.nodeset v(xsink.ota_na)={2.4058+1.3675*(vdd-3.3)+0.1988*(vdd-3.3)**2}
.nodeset v(xsink.trim1_5)={0.0804+0.0342*(vdd-3.3)+0.0372*(vdd-3.3)**2}
.nodeset v(xsink.trim1_4)={0.0983+0.0415*(vdd-3.3)+0.0454*(vdd-3.3)**2}
.nodeset v(xsink.trim3_4)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim4_2)={0.0805+0.0343*(vdd-3.3)+0.0370*(vdd-3.3)**2}
.nodeset v(xsink.trim4_1)={0.1187+0.0498*(vdd-3.3)+0.0543*(vdd-3.3)**2}
.nodeset v(xsink.trim0_22)={0.0056+0.0025*(vdd-3.3)+0.0026*(vdd-3.3)**2}
.nodeset v(xsink.trim4_0)={0.1726+0.0714*(vdd-3.3)+0.0783*(vdd-3.3)**2}
.nodeset v(xsink.trim4_3)={0.0496+0.0214*(vdd-3.3)+0.0229*(vdd-3.3)**2}
.nodeset v(xsink.trim2_4)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim2_3)={0.0496+0.0214*(vdd-3.3)+0.0229*(vdd-3.3)**2}
.nodeset v(xsink.trim1_3)={0.1186+0.0497*(vdd-3.3)+0.0546*(vdd-3.3)**2}
.nodeset v(xsink.pref)={2.3857+1.3686*(vdd-3.3)+0.2012*(vdd-3.3)**2}
.nodeset v(xsink.trim1_2)={0.1425+0.0593*(vdd-3.3)+0.0654*(vdd-3.3)**2}
.nodeset v(xsink.trim5_1)={0.1175+0.0499*(vdd-3.3)+0.0545*(vdd-3.3)**2}
.nodeset v(xsink.trim5_0)={0.1703+0.0716*(vdd-3.3)+0.0787*(vdd-3.3)**2}
.nodeset v(xsink.casc_0)={0.3332+0.1750*(vdd-3.3)+0.1590*(vdd-3.3)**2}
.nodeset v(xsink.cascode_drain)={1.6388+0.5034*(vdd-3.3)-0.0143*(vdd-3.3)**2}
.nodeset v(xsink.trim3_3)={0.0496+0.0214*(vdd-3.3)+0.0229*(vdd-3.3)**2}
.nodeset v(xsink.trim3_2)={0.0805+0.0343*(vdd-3.3)+0.0370*(vdd-3.3)**2}
.nodeset v(xsink.trim0_17)={0.0359+0.0156*(vdd-3.3)+0.0168*(vdd-3.3)**2}
.nodeset v(xsink.trim0_16)={0.0426+0.0185*(vdd-3.3)+0.0199*(vdd-3.3)**2}
.nodeset v(xsink.trim0_13)={0.0643+0.0275*(vdd-3.3)+0.0299*(vdd-3.3)**2}
.nodeset v(xsink.trim0_12)={0.0721+0.0308*(vdd-3.3)+0.0335*(vdd-3.3)**2}
.nodeset v(xsink.trim0_21)={0.0113+0.0050*(vdd-3.3)+0.0053*(vdd-3.3)**2}
.nodeset v(xsink.ota_sb)={2.9797+0.8439*(vdd-3.3)-0.0956*(vdd-3.3)**2}
.nodeset v(casg)={1.3953-0.0409*(vdd-3.3)+0.1457*(vdd-3.3)**2}
.nodeset v(xsink.trim1_9)={0.0233+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim1_8)={0.0360+0.0156*(vdd-3.3)+0.0167*(vdd-3.3)**2}
.nodeset v(xsink.trim0_3)={0.1720+0.0713*(vdd-3.3)+0.0793*(vdd-3.3)**2}
.nodeset v(xsink.trim0_2)={0.1907+0.0789*(vdd-3.3)+0.0879*(vdd-3.3)**2}
.nodeset v(xsink.trim0_0)={0.2486+0.1043*(vdd-3.3)+0.1150*(vdd-3.3)**2}
.nodeset v(xsink.trim2_2)={0.0805+0.0343*(vdd-3.3)+0.0370*(vdd-3.3)**2}
.nodeset v(xsink.trim3_1)={0.1187+0.0498*(vdd-3.3)+0.0543*(vdd-3.3)**2}
.nodeset v(xsink.trim3_0)={0.1726+0.0714*(vdd-3.3)+0.0783*(vdd-3.3)**2}
.nodeset v(xsink.trim0_1)={0.2143+0.0889*(vdd-3.3)+0.0988*(vdd-3.3)**2}
.nodeset v(xsink.trim0_15)={0.0495+0.0214*(vdd-3.3)+0.0231*(vdd-3.3)**2}
.nodeset v(xsink.trim0_14)={0.0567+0.0244*(vdd-3.3)+0.0264*(vdd-3.3)**2}
.nodeset v(xsink.casc_4)={0.0465+0.0271*(vdd-3.3)+0.0226*(vdd-3.3)**2}
.nodeset v(xsink.casc_3)={0.0987+0.0565*(vdd-3.3)+0.0480*(vdd-3.3)**2}
.nodeset v(xsink.trim0_5)={0.1423+0.0593*(vdd-3.3)+0.0657*(vdd-3.3)**2}
.nodeset v(xsink.trim0_4)={0.1562+0.0649*(vdd-3.3)+0.0720*(vdd-3.3)**2}
.nodeset v(xsink.trim0_9)={0.0982+0.0415*(vdd-3.3)+0.0455*(vdd-3.3)**2}
.nodeset v(xsink.trim0_8)={0.1080+0.0455*(vdd-3.3)+0.0500*(vdd-3.3)**2}
.nodeset v(xsink.trim0_6)={0.1298+0.0543*(vdd-3.3)+0.0600*(vdd-3.3)**2}
.nodeset v(xsink.trim2_1)={0.1187+0.0498*(vdd-3.3)+0.0543*(vdd-3.3)**2}
.nodeset v(xsink.trim2_0)={0.1726+0.0714*(vdd-3.3)+0.0784*(vdd-3.3)**2}
.nodeset v(xsink.trim0_7)={0.1185+0.0497*(vdd-3.3)+0.0548*(vdd-3.3)**2}
.nodeset v(xsink.trim0_11)={0.0803+0.0342*(vdd-3.3)+0.0373*(vdd-3.3)**2}
.nodeset v(xsink.trim0_10)={0.0890+0.0378*(vdd-3.3)+0.0413*(vdd-3.3)**2}
.nodeset v(xsink.trim0_18)={0.0295+0.0128*(vdd-3.3)+0.0138*(vdd-3.3)**2}
.nodeset v(xsink.ota_p0)={3.1098+0.9065*(vdd-3.3)-0.0612*(vdd-3.3)**2}
.nodeset v(xsink.ota_p2)={3.2502+0.9761*(vdd-3.3)-0.0154*(vdd-3.3)**2}
.nodeset v(xsink.ota_p1)={3.1902+0.9468*(vdd-3.3)-0.0345*(vdd-3.3)**2}
.nodeset v(xsink.trim0_19)={0.0232+0.0102*(vdd-3.3)+0.0108*(vdd-3.3)**2}
.nodeset v(xsink.trim0_20)={0.0172+0.0075*(vdd-3.3)+0.0080*(vdd-3.3)**2}
