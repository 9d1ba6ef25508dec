* Op-amp netlist with each first-stage load drawn as two fingers
.subckt ocab_opamp vdd vss inp inn vcm vbp init outp outn
X1 xa cmc vss vss sg13_lv_nmos w=1.75u l=2u
X2 vss cmc xa vss sg13_lv_nmos w=1.75u l=2u
X3 xb cmc vss vss sg13_lv_nmos w=1.75u l=2u
X4 vss cmc xb vss sg13_lv_nmos w=1.75u l=2u
X5 cmc cmc vss vss sg13_lv_nmos w=1u l=2u
.ends
