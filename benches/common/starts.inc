* operating-point starts for the ac bench
* ngspice begins every operating point at 0 V. From there the Newton steps
* throw the nets of the powered-down blocks to 1e8 V, PSP returns NaN, and the
* gmin and source stepping that follow fail at a few vctrl steps of some
* mismatch samples. The ac bench sets these nodesets before each analysis from
* a DC sweep of vctrl, which converges at every step. The nets are those of
* start_nets in ac.sp, in the same order. Written by benches/start_nets.py.
.param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0
+ ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0 ns27=0
+ ns28=0 ns29=0 ns30=0 ns31=0 ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0
+ ns41=0 ns42=0 ns43=0 ns44=0 ns45=0 ns46=0 ns47=0 ns48=0 ns49=0 ns50=0 ns51=0 ns52=0 ns53=0
+ ns54=0 ns55=0 ns56=0 ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0 ns64=0 ns65=0 ns66=0
+ ns67=0 ns68=0 ns69=0 ns70=0 ns71=0 ns72=0 ns73=0 ns74=0 ns75=0 ns76=0 ns77=0 ns78=0 ns79=0
+ ns80=0 ns81=0 ns82=0 ns83=0 ns84=0 ns85=0 ns86=0 ns87=0 ns88=0 ns89=0 ns90=0 ns91=0 ns92=0
+ ns93=0 ns94=0 ns95=0 ns96=0 ns97=0 ns98=0 ns99=0 ns100=0 ns101=0 ns102=0 ns103=0 ns104=0 ns105=0
+ ns106=0 ns107=0 ns108=0 ns109=0 ns110=0 ns111=0 ns112=0 ns113=0 ns114=0 ns115=0 ns116=0 ns117=0 ns118=0
+ ns119=0 ns120=0 ns121=0 ns122=0 ns123=0 ns124=0 ns125=0 ns126=0 ns127=0 ns128=0 ns129=0 ns130=0 ns131=0
+ ns132=0 ns133=0 ns134=0 ns135=0 ns136=0 ns137=0 ns138=0 ns139=0 ns140=0 ns141=0 ns142=0 ns143=0 ns144=0
+ ns145=0 ns146=0 ns147=0 ns148=0 ns149=0 ns150=0 ns151=0 ns152=0 ns153=0 ns154=0 ns155=0 ns156=0 ns157=0
+ ns158=0 ns159=0 ns160=0 ns161=0 ns162=0 ns163=0 ns164=0 ns165=0 ns166=0 ns167=0 ns168=0 ns169=0 ns170=0
+ ns171=0 ns172=0 ns173=0 ns174=0 ns175=0 ns176=0 ns177=0 ns178=0 ns179=0 ns180=0 ns181=0 ns182=0 ns183=0
+ ns184=0 ns185=0 ns186=0 ns187=0 ns188=0 ns189=0 ns190=0 ns191=0 ns192=0 ns193=0 ns194=0 ns195=0 ns196=0
+ ns197=0 ns198=0 ns199=0 ns200=0 ns201=0 ns202=0 ns203=0 ns204=0 ns205=0 ns206=0 ns207=0 ns208=0 ns209=0
+ ns210=0 ns211=0 ns212=0 ns213=0 ns214=0 ns215=0
.nodeset v(vdda_w)={ns1} v(vdda)={ns2} v(vddd_w)={ns3} v(vddd)={ns4}
+ v(vss)={ns5} v(vss_w)={ns6} v(rf_in)={ns7} v(out_p)={ns8}
+ v(out_n)={ns9} v(test)={ns10} v(xdut.bias_on)={ns11} v(xdut.xib.ab)={ns12}
+ v(xdut.rf_on)={ns13} v(xdut.xir.ab)={ns14} v(xdut.pre_on)={ns15} v(xdut.xip.ab)={ns16}
+ v(xdut.det_on)={ns17} v(xdut.xid.ab)={ns18} v(xdut.mux_on)={ns19} v(xdut.xim.ab)={ns20}
+ v(xdut.sel0)={ns21} v(xdut.xis0.ab)={ns22} v(xdut.sel1)={ns23} v(xdut.xis1.ab)={ns24}
+ v(xdut.sel2)={ns25} v(xdut.xis2.ab)={ns26} v(xdut.run_on)={ns27} v(xdut.xor.mid)={ns28}
+ v(xdut.xor.yb)={ns29} v(xdut.x)={ns30} v(xdut.xin.mid)={ns31} v(xdut.ib_lna)={ns32}
+ v(xdut.ib_vva)={ns33} v(xdut.ib_buf)={ns34} v(xdut.ib_det)={ns35} v(xdut.vb_keep)={ns36}
+ v(xdut.vb_lna)={ns37} v(xdut.vref)={ns38} v(xdut.xbias.enb)={ns39} v(xdut.xbias.invm)={ns40}
+ v(xdut.xbias.runb)={ns41} v(xdut.xbias.rfb)={ns42} v(xdut.xbias.detb)={ns43} v(xdut.xbias.m1d)={ns44}
+ v(xdut.xbias.vcn)={ns45} v(xdut.xbias.m2d)={ns46} v(xdut.xbias.m2c)={ns47} v(xdut.xbias.vbp)={ns48}
+ v(xdut.xbias.p1d)={ns49} v(xdut.xbias.start)={ns50} v(xdut.xbias.sup)={ns51} v(xdut.xbias.sud)={ns52}
+ v(xdut.xbias.vbo)={ns53} v(xdut.xbias.s1)={ns54} v(xdut.xbias.s2)={ns55} v(xdut.xbias.s3)={ns56}
+ v(xdut.xbias.s4)={ns57} v(xdut.xbias.s5)={ns58} v(xdut.lna_out)={ns59} v(xdut.boost)={ns60}
+ v(xdut.xlna.pbias)={ns61} v(xdut.xlna.pk1)={ns62} v(xdut.xlna.drain1)={ns63} v(xdut.xlna.g3)={ns64}
+ v(xdut.xlna.r3)={ns65} v(xdut.xlna.vc)={ns66} v(xdut.xlna.g2b)={ns67} v(xdut.xlna.g2a)={ns68}
+ v(xdut.xlna.pk2)={ns69} v(xdut.xlna.pk3)={ns70} v(xdut.xlna.xcore.enb)={ns71} v(xdut.xlna.xcore.tied)={ns72}
+ v(xdut.xlna.xcore.vp)={ns73} v(xdut.xlna.xcore.nrs)={ns74} v(xdut.xlna.xcore.nb3)={ns75} v(xdut.xlna.xcore.xref)={ns76}
+ v(xdut.xlna.xcore.st)={ns77} v(xdut.xlna.xcore.t2)={ns78} v(xdut.xlna.xcore.vcr)={ns79} v(xdut.xlna.xcore.xs)={ns80}
+ v(xdut.xlna.xcore.xrs)={ns81} v(xdut.xlna.xcore.vcs)={ns82} v(xdut.xlna.xcore.xsen)={ns83} v(xdut.xlna.xcore.sd)={ns84}
+ v(xdut.xlna.xcore.vcrs)={ns85} v(xdut.vout_p)={ns86} v(xdut.vout_n)={ns87} v(xdut.xvva.in_ac)={ns88}
+ v(xdut.xvva.xcore.tail_enable)={ns89} v(xdut.xvva.xcore.xbb_tail_source)={ns90} v(xdut.xvva.xcore.xbb_tail4)={ns91} v(xdut.xvva.xcore.xba_tail4)={ns92}
+ v(xdut.xvva.xcore.xba_tail_source)={ns93} v(xdut.xvva.xcore.vdp)={ns94} v(xdut.xvva.xcore.pgate)={ns95} v(xdut.xvva.xcore.precharge_source)={ns96}
+ v(xdut.xvva.xcore.precharge_tail)={ns97} v(xdut.xvva.xcore.steer_drain_b)={ns98} v(xdut.xvva.xcore.vctrl_mix)={ns99} v(xdut.xvva.xcore.steer_b)={ns100}
+ v(xdut.xvva.xcore.p0_drain)={ns101} v(xdut.xvva.xcore.tail_a)={ns102} v(xdut.xvva.xcore.steer_drain_a)={ns103} v(xdut.xvva.xcore.vref_steer)={ns104}
+ v(xdut.xvva.xcore.steer_a)={ns105} v(xdut.xvva.xcore.copy_source_b)={ns106} v(xdut.xvva.xcore.tail_b)={ns107} v(xdut.xvva.xcore.xbb_tail6)={ns108}
+ v(xdut.xvva.xcore.runb)={ns109} v(xdut.xvva.xcore.run_mid)={ns110} v(xdut.xvva.xcore.steer_source_b)={ns111} v(xdut.xvva.xcore.xba_tail6)={ns112}
+ v(xdut.xvva.xcore.prechargeb)={ns113} v(xdut.xvva.xcore.pj_bias)={ns114} v(xdut.xvva.xcore.vrefp)={ns115} v(xdut.xvva.xcore.j_source)={ns116}
+ v(xdut.xvva.xcore.ref_top)={ns117} v(xdut.xvva.xcore.mirror_gate)={ns118} v(xdut.xvva.xcore.mirror_in)={ns119} v(xdut.xvva.xcore.diode_b)={ns120}
+ v(xdut.xvva.xcore.steer_tail)={ns121} v(xdut.xvva.xcore.steer_switch)={ns122} v(xdut.xvva.xcore.precharge_switch)={ns123} v(xdut.xvva.xcore.j_drain)={ns124}
+ v(xdut.xvva.xcore.j_switch)={ns125} v(xdut.xvva.xcore.mirror_out)={ns126} v(xdut.xvva.xcore.replica_switch)={ns127} v(xdut.xvva.xcore.run)={ns128}
+ v(xdut.xvva.xcore.keeper_tail)={ns129} v(xdut.xvva.xcore.replica_tail)={ns130} v(xdut.xvva.xcore.diode_a)={ns131} v(xdut.xvva.xcore.tail_a_source)={ns132}
+ v(xdut.xvva.xcore.mix_top)={ns133} v(xdut.xvva.xcore.reference_low)={ns134} v(xdut.xvva.xcore.tail_b_source)={ns135} v(xdut.xbuf.enb)={ns136}
+ v(xdut.xbuf.invm)={ns137} v(xdut.xbuf.vtop)={ns138} v(xdut.xbuf.vc)={ns139} v(xdut.xbuf.vstk)={ns140}
+ v(xdut.xbuf.vsw)={ns141} v(xdut.xbuf.dd)={ns142} v(xdut.xbuf.dsw)={ns143} v(xdut.xbuf.vg)={ns144}
+ v(xdut.xbuf.gp)={ns145} v(xdut.xbuf.gn)={ns146} v(xdut.xbuf.tsp)={ns147} v(xdut.xbuf.tsn)={ns148}
+ v(xdut.det)={ns149} v(xdut.det_ref)={ns150} v(xdut.xdet.enb)={ns151} v(xdut.xdet.nbs)={ns152}
+ v(xdut.xdet.inp_g)={ns153} v(xdut.xdet.inn_g)={ns154} v(xdut.xdet.ref_g)={ns155} v(xdut.xdet.sdet)={ns156}
+ v(xdut.xdet.st1)={ns157} v(xdut.xdet.sref)={ns158} v(xdut.xdet.st2)={ns159} v(xdut.x_sense)={ns160}
+ v(xdut.vcm)={ns161} v(xdut.vhalf)={ns162} v(xdut.vh_sw)={ns163} v(xdut.xmux.sel0b)={ns164}
+ v(xdut.xmux.sel1b)={ns165} v(xdut.xmux.sel2b)={ns166} v(xdut.xmux.off0)={ns167} v(xdut.xmux.xd0.n1)={ns168}
+ v(xdut.xmux.xd0.n2)={ns169} v(xdut.xmux.xd0.n3)={ns170} v(xdut.xmux.on0)={ns171} v(xdut.xmux.off1)={ns172}
+ v(xdut.xmux.xd1.n1)={ns173} v(xdut.xmux.xd1.n2)={ns174} v(xdut.xmux.xd1.n3)={ns175} v(xdut.xmux.on1)={ns176}
+ v(xdut.xmux.off2)={ns177} v(xdut.xmux.xd2.n1)={ns178} v(xdut.xmux.xd2.n2)={ns179} v(xdut.xmux.xd2.n3)={ns180}
+ v(xdut.xmux.on2)={ns181} v(xdut.xmux.off3)={ns182} v(xdut.xmux.xd3.n1)={ns183} v(xdut.xmux.xd3.n2)={ns184}
+ v(xdut.xmux.xd3.n3)={ns185} v(xdut.xmux.on3)={ns186} v(xdut.xmux.off4)={ns187} v(xdut.xmux.xd4.n1)={ns188}
+ v(xdut.xmux.xd4.n2)={ns189} v(xdut.xmux.xd4.n3)={ns190} v(xdut.xmux.on4)={ns191} v(xdut.xmux.off5)={ns192}
+ v(xdut.xmux.xd5.n1)={ns193} v(xdut.xmux.xd5.n2)={ns194} v(xdut.xmux.xd5.n3)={ns195} v(xdut.xmux.on5)={ns196}
+ v(xdut.xmux.off6)={ns197} v(xdut.xmux.xd6.n1)={ns198} v(xdut.xmux.xd6.n2)={ns199} v(xdut.xmux.xd6.n3)={ns200}
+ v(xdut.xmux.on6)={ns201} v(xdut.xmux.off7)={ns202} v(xdut.xmux.xd7.n1)={ns203} v(xdut.xmux.xd7.n2)={ns204}
+ v(xdut.xmux.xd7.n3)={ns205} v(xdut.xmux.on7)={ns206} v(xdut.xd1.mid)={ns207} v(xdut.xd2.mid)={ns208}
+ v(xdut.xd3.mid)={ns209} v(xdut.xd4.mid)={ns210} v(xdut.xd5.mid)={ns211} v(xdut.xd6.mid)={ns212}
+ v(xdut.xd7.mid)={ns213} v(xdut.xd8.mid)={ns214} v(xdut.xdd1.mid)={ns215}
