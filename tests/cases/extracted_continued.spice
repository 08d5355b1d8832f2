* a transistor whose last parameter is on a continuation line
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u
+ m=2
.ends cell
