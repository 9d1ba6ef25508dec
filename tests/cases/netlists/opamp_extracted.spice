* Cut-down op-amp netlist in the form that the layout extraction writes, fingers renumbered
.subckt ocab_opamp vdd vss inp inn vcm vbp init outp outn
X3 vss cmc xa vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=3.5u l=2u pre_layout=0
X7 xb cmc vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=3.5u l=2u pre_layout=0
X9 cmc cmc vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=1u l=2u pre_layout=0
X12 cmc outp x1_t1 vdd sg13_lv_pmos ad=0.7p pd=4.7u as=0.4p ps=2.4u w=2u l=1u pre_layout=0
X17 vdd ya outp vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.7p ps=4.7u w=2u l=0.3u pre_layout=0
X27 vdd yb outn vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.3u pre_layout=0
X65 outn yb vdd vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.3u pre_layout=0
X79 outp ya vdd vdd sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.3u pre_layout=0
X5 ya vbp vbp vbp sg13_lv_pmos ad=3.5p pd=20.7u as=2p ps=10.4u w=10u l=0.2u pre_layout=0
C0 cmc vss 1.2f
C1 xa vss 3.4f
.ends
