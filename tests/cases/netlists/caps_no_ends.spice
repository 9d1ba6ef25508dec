* cut off
.subckt ocab_opamp a b
Cw0 a b 1f
