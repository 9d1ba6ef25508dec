* Op-amp netlist with one first-stage load on the CMFB line
.subckt ocab_opamp vdd vss inp inn vcm vbp init outp outn
X3 xa cmc vss vss sg13_lv_nmos w=3.5u l=2u
X7 xb vbp vss vss sg13_lv_nmos w=3.5u l=2u
X9 cmc cmc vss vss sg13_lv_nmos w=1u l=2u
.ends
