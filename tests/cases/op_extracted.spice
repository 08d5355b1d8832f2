* the same signal devices as a flat extraction: renumbered, split fingers, swapped drain and source
.subckt lna_core vdda vss x out ib vb en boost gate pbias pk1 drain1 g3 r3 vc g2b g2a pk2 pk3
X0 drain1 gate x vss sg13_lv_nmos w=2u l=0.13u
X1 boost g3 vss vss sg13_lv_nmos w=2u l=0.13u
X2 tied g2b vss vss sg13_lv_nmos w=2u l=0.13u
X3 vss g2b tied vss sg13_lv_nmos w=2u l=0.13u
X4 tied g2a vss vss sg13_lv_nmos w=2u l=0.13u
X5 out vc tied vss sg13_lv_nmos w=2u l=0.13u
X6 boost pbias vp vdda sg13_lv_pmos w=2u l=0.13u
X99 out pk2 vss rppd w=20u l=4.5u b=0
.ends lna_core
.subckt vva_core vdda vss in_ac vctrl ib outp outn en precharge vb
X7 outn in_ac XBA_tail4 vss sg13_lv_nmos w=2u l=0.13u
X8 XBA_tail4 in_ac outn vss sg13_lv_nmos w=2u l=0.13u
X9 vdda vb XBA_tail4 vss sg13_lv_nmos w=2u l=0.13u
X10 outp vb XBA_tail6 vss sg13_lv_nmos w=2u l=0.13u
X11 vdda in_ac XBA_tail6 vss sg13_lv_nmos w=2u l=0.13u
X12 XBA_tail4 tail_a XBA_tail_source vss sg13_lv_nmos w=2u l=0.13u
X13 XBA_tail6 tail_a XBA_tail_source vss sg13_lv_nmos w=2u l=0.13u
X14 outp in_ac XBB_tail4 vss sg13_lv_nmos w=2u l=0.13u
X15 XBB_tail4 in_ac outp vss sg13_lv_nmos w=2u l=0.13u
X16 vdda vb XBB_tail4 vss sg13_lv_nmos w=2u l=0.13u
X17 outn vb XBB_tail6 vss sg13_lv_nmos w=2u l=0.13u
X18 vdda in_ac XBB_tail6 vss sg13_lv_nmos w=2u l=0.13u
X19 XBB_tail4 tail_b XBB_tail_source vss sg13_lv_nmos w=2u l=0.13u
X20 XBB_tail6 tail_b XBB_tail_source vss sg13_lv_nmos w=2u l=0.13u
X21 steer_tail mirror_gate steer_switch vss sg13_lv_nmos w=1u l=2.5u
X22 steer_drain_a vref_steer steer_a vss sg13_lv_nmos w=5u l=1u
X23 steer_a vref_steer steer_drain_a vss sg13_lv_nmos w=5u l=1u
X24 steer_drain_b vctrl_mix steer_b vss sg13_lv_nmos w=5u l=1u
X25 tail_a steer_drain_a vdp vdp sg13_lv_pmos w=5u l=1u
X26 tail_b steer_drain_b copy_source_b vdp sg13_lv_pmos w=5u l=1u
Cw0 outp vss 1.5e-15
.ends vva_core
.subckt buffer vdda vss inp inn outp outn ib en
xfp vdda gp outp vss sg13_lv_nmos w=90u l=0.13u ng=30
xfn vdda gn outn vss sg13_lv_nmos w=90u l=0.13u ng=30
xtp outp vg tsp vss sg13_lv_nmos w=120u l=0.5u ng=30
xtn outn vg tsn vss sg13_lv_nmos w=120u l=0.5u ng=30
.ends buffer
