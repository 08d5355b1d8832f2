* coil: lumped series L and R, Q = 8 at 2.5 GHz, placed outside the drawn core

.subckt coil a b l=2n
lcoil a mid {l}
rloss mid b {2*3.14159265*2.5e9*l/8}
.ends coil
