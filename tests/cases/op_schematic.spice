* signal devices of the three blocks, hierarchical as in design/
.subckt lna_core vdda vss x out ib vb en boost gate pbias pk1 drain1 g3 r3 vc g2b g2a pk2 pk3
xm1 drain1 gate x vss sg13_lv_nmos w=32u l=0.13u ng=8
xm3 boost g3 vss vss sg13_lv_nmos w=48u l=0.13u ng=24
xm2b tied g2b vss vss sg13_lv_nmos w=384u l=0.13u ng=96
xm2a tied g2a vss vss sg13_lv_nmos w=64u l=0.13u ng=16
xmc out vc tied vss sg13_lv_nmos w=240u l=0.13u ng=60
xmp boost pbias vp vdda sg13_lv_pmos w=104u l=0.2u ng=26
xrd2 out pk2 vss rppd w=20u l=4.5u b=0
.ends lna_core
.subckt vva_balun vdda vss in ac_ground outp outn tail_bias en
XM4 outn in tail4 vss sg13_lv_nmos w=224u l=0.13u ng=56
XM5 vdda ac_ground tail4 vss sg13_lv_nmos w=336u l=0.13u ng=84
XM8 tail4 tail_bias tail_source vss sg13_lv_nmos w=350u l=0.5u ng=70
XM6 outp ac_ground tail6 vss sg13_lv_nmos w=224u l=0.13u ng=56
XM7 vdda in tail6 vss sg13_lv_nmos w=336u l=0.13u ng=84
XM9 tail6 tail_bias tail_source vss sg13_lv_nmos w=350u l=0.5u ng=70
XMS tail_source en vss vss sg13_lv_nmos w=400u l=0.13u ng=80
.ends vva_balun
.subckt vva_core vdda vss in_ac vctrl ib outp outn en precharge vb
XBA vdda vss in_ac vb outp outn tail_a en vva_balun
XBB vdda vss in_ac vb outn outp tail_b en vva_balun
xmtt steer_tail mirror_gate steer_switch vss sg13_lv_nmos w=25u l=2.5u ng=25
xmqa steer_drain_a vref_steer steer_a vss sg13_lv_nmos w=160u l=1u ng=32
xmqb steer_drain_b vctrl_mix steer_b vss sg13_lv_nmos w=160u l=1u ng=32
xmaa tail_a steer_drain_a vdp vdp sg13_lv_pmos w=80u l=1u ng=16
xmbb tail_b steer_drain_b copy_source_b vdp sg13_lv_pmos w=80u l=1u ng=16
.ends vva_core
.subckt buffer vdda vss inp inn outp outn ib en
xfp vdda gp outp vss sg13_lv_nmos w=90u l=0.13u ng=30
xfn vdda gn outn vss sg13_lv_nmos w=90u l=0.13u ng=30
xtp outp vg tsp vss sg13_lv_nmos w=120u l=0.5u ng=30
xtn outn vg tsn vss sg13_lv_nmos w=120u l=0.5u ng=30
.ends buffer
