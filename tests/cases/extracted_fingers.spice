* three fingers of one device, one drawn the other way round, a device of its own, a resistor and a capacitor
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=0.8p pd=4u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=0.4p pd=2u as=0.8p ps=4u w=2u l=0.13u pre_layout=0
X3 d s g vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2u l=0.13u pre_layout=0
X4 d s vss rppd l=4u w=0.5u b=0
Cw0 d g 1.5e-15
.ends cell
