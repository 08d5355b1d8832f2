* two fingers of one device, one of them already carrying m=2
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u m=2 pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u m=1 pre_layout=0
.ends cell
