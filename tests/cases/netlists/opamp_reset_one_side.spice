* Op-amp netlist with a reset switch from outp to inn only
.subckt ocab_opamp vdd vss inp inn vcm vbp init outp outn
X37 inn init outp vss sg13_lv_nmos w=0.5u l=1u
X40 outp xa vss vss sg13_lv_nmos w=1u l=1u
.ends
