* operating-point starts for the ac bench
* ngspice begins every operating point at 0 V. From there the Newton steps
* throw the nets of the powered-down blocks to 1e8 V, PSP returns NaN, and the
* gmin and source stepping that follow fail at a few vctrl steps of some
* mismatch samples. The ac bench sets these nodesets before each analysis from
* a DC sweep of vctrl, which converges at every step. The nets are those of
* start_nets in ac.sp, in the same order: every named net of the circuit except
* the source nodes and the balun tails, which the extraction renames.
.param ns1=0 ns2=0 ns3=0 ns4=0 ns5=0 ns6=0 ns7=0 ns8=0 ns9=0 ns10=0 ns11=0 ns12=0 ns13=0 ns14=0
+ ns15=0 ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0 ns24=0 ns25=0 ns26=0 ns27=0
+ ns28=0 ns29=0 ns30=0 ns31=0 ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0 ns40=0
+ ns41=0 ns42=0 ns43=0 ns44=0 ns45=0 ns46=0 ns47=0 ns48=0 ns49=0 ns50=0 ns51=0 ns52=0 ns53=0
+ ns54=0 ns55=0 ns56=0 ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0 ns64=0 ns65=0 ns66=0
+ ns67=0 ns68=0 ns69=0 ns70=0 ns71=0 ns72=0 ns73=0 ns74=0 ns75=0 ns76=0 ns77=0 ns78=0 ns79=0
+ ns80=0 ns81=0 ns82=0 ns83=0 ns84=0 ns85=0 ns86=0 ns87=0 ns88=0 ns89=0 ns90=0 ns91=0 ns92=0
+ ns93=0 ns94=0 ns95=0 ns96=0 ns97=0 ns98=0 ns99=0 ns100=0 ns101=0 ns102=0 ns103=0 ns104=0
+ ns105=0 ns106=0 ns107=0 ns108=0 ns109=0 ns110=0 ns111=0 ns112=0 ns113=0 ns114=0 ns115=0
+ ns116=0 ns117=0 ns118=0 ns119=0 ns120=0 ns121=0 ns122=0 ns123=0 ns124=0 ns125=0 ns126=0
+ ns127=0 ns128=0 ns129=0 ns130=0 ns131=0 ns132=0 ns133=0 ns134=0 ns135=0 ns136=0 ns137=0
+ ns138=0 ns139=0 ns140=0 ns141=0 ns142=0 ns143=0 ns144=0 ns145=0 ns146=0 ns147=0 ns148=0
+ ns149=0 ns150=0 ns151=0 ns152=0 ns153=0 ns154=0 ns155=0 ns156=0 ns157=0 ns158=0 ns159=0
+ ns160=0 ns161=0 ns162=0 ns163=0 ns164=0 ns165=0 ns166=0 ns167=0 ns168=0 ns169=0 ns170=0
+ ns171=0 ns172=0 ns173=0 ns174=0 ns175=0 ns176=0 ns177=0 ns178=0 ns179=0 ns180=0 ns181=0
+ ns182=0 ns183=0 ns184=0
.nodeset v(vdda_w)={ns1} v(vdda)={ns2} v(vddd_w)={ns3} v(vddd)={ns4} v(vss)={ns5} v(vss_w)={ns6}
+ v(rf_in)={ns7} v(out_p)={ns8} v(out_n)={ns9} v(test)={ns10} v(xdut.xib.ab)={ns11}
+ v(xdut.bias_on)={ns12} v(xdut.xir.ab)={ns13} v(xdut.rf_on)={ns14} v(xdut.xid.ab)={ns15}
+ v(xdut.det_on)={ns16} v(xdut.xim.ab)={ns17} v(xdut.mux_on)={ns18} v(xdut.xis0.ab)={ns19}
+ v(xdut.sel0)={ns20} v(xdut.xis1.ab)={ns21} v(xdut.sel1)={ns22} v(xdut.xis2.ab)={ns23}
+ v(xdut.sel2)={ns24} v(xdut.xin.xl.mid)={ns25} v(xdut.xin.mid)={ns26} v(xdut.x)={ns27}
+ v(xdut.xbias.enb)={ns28} v(xdut.xbias.invm)={ns29} v(xdut.xbias.m1d)={ns30}
+ v(xdut.vb_lna)={ns31} v(xdut.xbias.vcn)={ns32} v(xdut.xbias.m2d)={ns33} v(xdut.vref)={ns34}
+ v(xdut.xbias.m2c)={ns35} v(xdut.xbias.vbp)={ns36} v(xdut.xbias.p1d)={ns37}
+ v(xdut.xbias.start)={ns38} v(xdut.xbias.sup)={ns39} v(xdut.xbias.sud)={ns40}
+ v(xdut.xbias.vbo)={ns41} v(xdut.xbias.s1)={ns42} v(xdut.ib_lna)={ns43} v(xdut.xbias.s2)={ns44}
+ v(xdut.ib_vva)={ns45} v(xdut.xbias.s3)={ns46} v(xdut.ib_buf)={ns47} v(xdut.xbias.s4)={ns48}
+ v(xdut.ib_det)={ns49} v(xdut.xlna.pk3)={ns50} v(xdut.xlna.xcore.enb)={ns51}
+ v(xdut.xlna.xcore.tied)={ns52} v(xdut.xlna.g2b)={ns53} v(xdut.xlna.xcore.vp)={ns54}
+ v(xdut.boost)={ns55} v(xdut.xlna.g3)={ns56} v(xdut.lna_out)={ns57} v(xdut.xlna.vc)={ns58}
+ v(xdut.xlna.pbias)={ns59} v(xdut.xlna.xcore.nrs)={ns60} v(xdut.xlna.xcore.nb3)={ns61}
+ v(xdut.xlna.xcore.xref)={ns62} v(xdut.xlna.xcore.st)={ns63} v(xdut.xlna.g2a)={ns64}
+ v(xdut.xlna.xcore.t2)={ns65} v(xdut.xlna.xcore.vcr)={ns66} v(xdut.xlna.xcore.xs)={ns67}
+ v(xdut.xlna.drain1)={ns68} v(xdut.xlna.xcore.xrs)={ns69} v(xdut.xlna.pk1)={ns70}
+ v(xdut.xlna.pk2)={ns71} v(xdut.xlna.xcore.vcs)={ns72} v(xdut.xlna.xcore.xsen)={ns73}
+ v(xdut.xlna.xcore.sd)={ns74} v(xdut.xlna.r3)={ns75} v(xdut.xlna.xcore.vcrs)={ns76}
+ v(xdut.xlna.xld1.mid)={ns77} v(xdut.xlna.xld2.mid)={ns78} v(xdut.xvva.xcore.enb)={ns79}
+ v(xdut.xvva.xcore.vdp)={ns80} v(xdut.xvva.vb)={ns81} v(xdut.vout_p)={ns82}
+ v(xdut.xvva.in_ac)={ns83} v(xdut.xvva.xcore.p0_drain)={ns84} v(xdut.xvva.xcore.vrefp)={ns85}
+ v(xdut.xvva.xcore.pgate)={ns86} v(xdut.vout_n)={ns87} v(xdut.xvva.xcore.replica_switch)={ns88}
+ v(xdut.xvva.xcore.tail_a)={ns89} v(xdut.xvva.xcore.tail_b)={ns90}
+ v(xdut.xvva.xcore.mpa_drain)={ns91} v(xdut.xvva.xcore.replica_tail)={ns92}
+ v(xdut.xvva.xcore.divider_low)={ns93} v(xdut.xvva.xcore.steer)={ns94}
+ v(xdut.xvva.xcore.tail_b_source)={ns95} v(xdut.xvva.xcore.diode_b)={ns96}
+ v(xdut.xvva.xcore.vctrl_half)={ns97} v(xdut.xvva.xcore.mirror_out)={ns98}
+ v(xdut.xvva.xcore.mirror_gate)={ns99} v(xdut.xvva.xcore.reference_low)={ns100}
+ v(xdut.xvva.xcore.inverter_mid)={ns101} v(xdut.xvva.xcore.diode_a)={ns102}
+ v(xdut.xvva.xcore.mirror_in)={ns103} v(xdut.xvva.xcore.tail_a_source)={ns104}
+ v(xdut.xbuf.enb)={ns105} v(xdut.xbuf.invm)={ns106} v(xdut.xbuf.vtop)={ns107}
+ v(xdut.xbuf.vc)={ns108} v(xdut.xbuf.vstk)={ns109} v(xdut.xbuf.vsw)={ns110}
+ v(xdut.xbuf.dd)={ns111} v(xdut.xbuf.dsw)={ns112} v(xdut.xbuf.vg)={ns113}
+ v(xdut.xbuf.gp)={ns114} v(xdut.xbuf.gn)={ns115} v(xdut.xbuf.tsp)={ns116}
+ v(xdut.xbuf.tsn)={ns117} v(xdut.xdet.enb)={ns118} v(xdut.xdet.nbs)={ns119}
+ v(xdut.xdet.inp_g)={ns120} v(xdut.xdet.inn_g)={ns121} v(xdut.xdet.ref_g)={ns122}
+ v(xdut.xdet.sdet)={ns123} v(xdut.xdet.st1)={ns124} v(xdut.xdet.sref)={ns125}
+ v(xdut.xdet.st2)={ns126} v(xdut.det)={ns127} v(xdut.det_ref)={ns128} v(xdut.x_sense)={ns129}
+ v(xdut.vcm)={ns130} v(xdut.vhalf)={ns131} v(xdut.vh_sw)={ns132} v(xdut.xmux.sel0b)={ns133}
+ v(xdut.xmux.sel1b)={ns134} v(xdut.xmux.sel2b)={ns135} v(xdut.xmux.off0)={ns136}
+ v(xdut.xmux.xd0.n1)={ns137} v(xdut.xmux.xd0.n2)={ns138} v(xdut.xmux.xd0.n3)={ns139}
+ v(xdut.xmux.on0)={ns140} v(xdut.xmux.off1)={ns141} v(xdut.xmux.xd1.n1)={ns142}
+ v(xdut.xmux.xd1.n2)={ns143} v(xdut.xmux.xd1.n3)={ns144} v(xdut.xmux.on1)={ns145}
+ v(xdut.xmux.off2)={ns146} v(xdut.xmux.xd2.n1)={ns147} v(xdut.xmux.xd2.n2)={ns148}
+ v(xdut.xmux.xd2.n3)={ns149} v(xdut.xmux.on2)={ns150} v(xdut.xmux.off3)={ns151}
+ v(xdut.xmux.xd3.n1)={ns152} v(xdut.xmux.xd3.n2)={ns153} v(xdut.xmux.xd3.n3)={ns154}
+ v(xdut.xmux.on3)={ns155} v(xdut.xmux.off4)={ns156} v(xdut.xmux.xd4.n1)={ns157}
+ v(xdut.xmux.xd4.n2)={ns158} v(xdut.xmux.xd4.n3)={ns159} v(xdut.xmux.on4)={ns160}
+ v(xdut.xmux.off5)={ns161} v(xdut.xmux.xd5.n1)={ns162} v(xdut.xmux.xd5.n2)={ns163}
+ v(xdut.xmux.xd5.n3)={ns164} v(xdut.xmux.on5)={ns165} v(xdut.xmux.off6)={ns166}
+ v(xdut.xmux.xd6.n1)={ns167} v(xdut.xmux.xd6.n2)={ns168} v(xdut.xmux.xd6.n3)={ns169}
+ v(xdut.xmux.on6)={ns170} v(xdut.xmux.off7)={ns171} v(xdut.xmux.xd7.n1)={ns172}
+ v(xdut.xmux.xd7.n2)={ns173} v(xdut.xmux.xd7.n3)={ns174} v(xdut.xmux.on7)={ns175}
+ v(xdut.xd1.mid)={ns176} v(xdut.xd2.mid)={ns177} v(xdut.xd3.mid)={ns178}
+ v(xdut.xd4.mid)={ns179} v(xdut.xd5.mid)={ns180} v(xdut.xd6.mid)={ns181}
+ v(xdut.xd7.mid)={ns182} v(xdut.xd8.mid)={ns183} v(xdut.xdd1.mid)={ns184}
