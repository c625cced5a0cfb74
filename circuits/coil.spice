.subckt coil p n vss
lcoil p mid 1n
rloss mid n 2.01
cpar_p p vss 12f
cpar_n n vss 12f
.ends coil
