v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vcm}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=vbp}
C {opin.sym} -600 -160 0 0 {name=p7 lab=cmc}
T {OCAB common-mode feedback} -600 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=t1}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {1 uA tail, one bias unit} 40 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MT2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=t2}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {1 uA tail, one bias unit} 440 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=t1}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {sense pair in weak inversion} 840 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=t1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {reference side of M1} 1240 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=t2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {sense pair in weak inversion} 1640 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 2020 30 0 0 {name=l21 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2020 -30 0 0 {name=l23 sig_type=std_logic lab=t2}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {reference side of M3} 2040 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -20 300 0 1 {name=l26 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {1 uA diode, loads copy it 3.5 times} 40 345 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MR l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=rd}
C {lab_pin.sym} 380 300 0 1 {name=l30 sig_type=std_logic lab=rd}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vss}
T {dummy diode, balances MD drain} 440 345 0 0 0.18 0.18 {layer=4}
