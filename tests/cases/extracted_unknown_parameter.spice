* a transistor with a stress parameter that the merge would drop
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u sa=0.5u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u pre_layout=0
.ends cell
