* Op-amp netlist with two load fingers on xa and one on xb
.subckt ocab_opamp vdd vss inp inn vcm vbp init outp outn
X1 xa cmc vss vss sg13_lv_nmos w=1.75u l=2u
X2 vss cmc xa vss sg13_lv_nmos w=1.75u l=2u
X3 xb cmc vss vss sg13_lv_nmos w=3.5u l=2u
X5 cmc cmc vss vss sg13_lv_nmos w=1u l=2u
.ends
