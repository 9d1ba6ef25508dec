* garbled capacitance
.subckt ocab_opamp a b
Cw0 a b ten
.ends ocab_opamp
