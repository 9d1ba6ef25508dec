* Op-amp netlist with two reset fingers from outp to inn and one from outn to inp
.subckt ocab_opamp vdd vss inp inn vcm vbp init outp outn
X1 inn init outp vss sg13_lv_nmos w=0.25u l=1u
X2 outp init inn vss sg13_lv_nmos w=0.25u l=1u
X3 outn init inp vss sg13_lv_nmos w=0.5u l=1u
.ends
