* Op-amp netlist with its reset switches in the form that the layout extraction writes
.subckt ocab_opamp vdd vss inp inn vcm vbp init outp outn
X18 outn init inp vss sg13_lv_nmos ad=0.175p pd=1.7u as=0.175p ps=1.7u w=0.5u l=1u pre_layout=0
X25 initn init vss vss sg13_lv_nmos ad=0.105p pd=1.3u as=0.105p ps=1.3u w=0.3u l=0.13u pre_layout=0
X33 vbp initn ya vbp sg13_lv_pmos ad=0.175p pd=1.7u as=0.175p ps=1.7u w=0.5u l=0.13u pre_layout=0
X37 inn init outp vss sg13_lv_nmos ad=0.175p pd=1.7u as=0.175p ps=1.7u w=0.5u l=1u pre_layout=0
X40 outp xa vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=1u l=1u pre_layout=0
X41 outn
+ xb vss vss sg13_lv_nmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=1u l=1u pre_layout=0
C0 outp init 0.2f
.ends
