* capacitance case
.subckt other a b
C0 a b 1p
.ends other
.subckt ocab_opamp vdd vss inp inn outp outn
X0 outp inp vss vss sg13_lv_nmos w=1u l=1u
Cw0 inp outn 8f
Cw1 inn outp 2e-15
Cw2 inp vss 10f
Cw3 inn vss
+ 4e-15
Cw4 inp outn 1.5e-15
Cw5 outp outn 0.5f
.ends ocab_opamp
