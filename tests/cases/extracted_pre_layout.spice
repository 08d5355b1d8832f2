* a transistor marked as drawn before layout
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u pre_layout=1
.ends cell
