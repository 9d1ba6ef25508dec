* Op-amp netlist with the yb output PMOS missing
.subckt ocab_opamp vdd vss inp inn vcm vbp init outp outn
X3 xa cmc vss vss sg13_lv_nmos w=3.5u l=2u
X7 xb cmc vss vss sg13_lv_nmos w=3.5u l=2u
X17 outp ya vdd vdd sg13_lv_pmos w=4u l=0.3u
.ends
