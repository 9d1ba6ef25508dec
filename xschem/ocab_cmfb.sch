v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OCAB common-mode feedback} -480 -120 0 0 0.45 0.45 {}
T {MT1, MT2: 1 uA tail, one bias unit} -480 550 0 0 0.3 0.3 {}
T {M1, M3: sense pair in weak inversion} -480 578 0 0 0.3 0.3 {}
T {M2: reference side of M1} -480 606 0 0 0.3 0.3 {}
T {M4: reference side of M3} -480 634 0 0 0.3 0.3 {}
T {MD: 1 uA diode, loads copy it 3.5 times} -480 662 0 0 0.3 0.3 {}
T {MR: dummy diode, balances MD drain} -480 690 0 0 0.3 0.3 {}
T {MDT1, MDT2: end dummies of the sense and tail rows on t1 and t2, gates off} -480 718 0 0 0.3 0.3 {}
T {Bodies not drawn go to vdd (PMOS) or vss (NMOS).} -480 746 0 0 0.3 0.3 {}
N -170 0 -170 60 {}
N -170 90 -170 110 {}
N 170 0 170 60 {}
N 170 90 170 110 {}
N -270 110 -270 140 {}
N -80 110 -80 140 {}
N -270 110 -170 110 {}
N -170 110 -80 110 {}
N -40 170 0 170 {}
N -420 170 -310 170 {}
N -80 200 -80 240 {}
N -80 240 -40 240 {}
N -40 240 0 240 {}
N -270 200 -270 370 {}
N 270 110 270 140 {}
N 80 110 80 140 {}
N 170 110 270 110 {}
N 80 110 170 110 {}
N 0 170 40 170 {}
N 80 200 80 240 {}
N 0 240 80 240 {}
N 270 200 270 370 {}
N 0 130 0 170 {}
N 0 300 0 500 {}
N 0 240 0 270 {}
N -40 240 -40 300 {}
N 270 430 270 500 {}
N -270 370 230 370 {}
N 230 370 270 370 {}
N 270 370 420 370 {}
N 230 370 230 430 {}
N 270 370 270 400 {}
N -420 0 -170 0 {}
N -170 0 170 0 {}
N -420 500 0 500 {}
N 0 500 270 500 {}
C {iopin.sym} -420 0 0 1 {name=p1 lab=vdd}
C {iopin.sym} -420 500 0 1 {name=p2 lab=vss}
C {ipin.sym} -420 170 0 0 {name=p3 lab=outp}
C {ipin.sym} -420 230 0 0 {name=p4 lab=outn}
C {ipin.sym} -420 270 0 0 {name=p5 lab=vcm}
C {ipin.sym} -420 310 0 0 {name=p6 lab=vbp}
C {opin.sym} 420 370 0 0 {name=p7 lab=cmc}
C {sg13g2_pr/sg13_lv_pmos.sym} -190 60 0 0 {name=MT1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4p ad=0.4p ps=2.4u pd=2.4u}
C {sg13g2_pr/sg13_lv_pmos.sym} 190 60 0 1 {name=MT2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4p ad=0.4p ps=2.4u pd=2.4u}
C {sg13g2_pr/sg13_lv_pmos.sym} -290 170 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.8p ad=0.8p ps=4.8u pd=4.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 170 0 1 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.8p ad=0.8p ps=4.8u pd=4.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 290 170 0 1 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.8p ad=0.8p ps=4.8u pd=4.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 60 170 0 0 {name=M4 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.8p ad=0.8p ps=4.8u pd=4.8u}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 430 0 0 {name=MD l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.2p ad=0.35p ps=1.4u pd=2.7u}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 300 0 0 {name=MR l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.2p ad=0.35p ps=1.4u pd=2.7u}
C {lab_pin.sym} -210 60 0 0 {name=l1 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 210 60 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -270 170 0 0 {name=l3 sig_type=std_logic lab=vdd hide_texts=true}
C {lab_pin.sym} -80 170 0 0 {name=l4 sig_type=std_logic lab=vdd hide_texts=true}
C {lab_wire.sym} -215 110 0 1 {name=l5 sig_type=std_logic lab=t1}
C {lab_pin.sym} 270 170 0 0 {name=l6 sig_type=std_logic lab=vdd hide_texts=true}
C {lab_pin.sym} 80 170 0 0 {name=l7 sig_type=std_logic lab=vdd hide_texts=true}
C {lab_wire.sym} 215 110 0 0 {name=l8 sig_type=std_logic lab=t2}
C {lab_pin.sym} 310 170 0 1 {name=l9 sig_type=std_logic lab=outn}
C {lab_wire.sym} 40 240 0 1 {name=l10 sig_type=std_logic lab=rd}
C {lab_pin.sym} 0 130 0 0 {name=l11 sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=MDT1 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.8p ad=1.5p ps=11.8u pd=9.5u}
C {lab_pin.sym} 580 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 70 0 1 {name=l21 sig_type=std_logic lab=t1}
C {lab_pin.sym} 620 130 0 1 {name=l22 sig_type=std_logic lab=t1}
C {lab_pin.sym} 620 100 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 250 0 0 {name=MDT2 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.5p ad=1.8p ps=9.5u pd=11.8u}
C {lab_pin.sym} 580 250 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 220 0 1 {name=l25 sig_type=std_logic lab=t2}
C {lab_pin.sym} 620 280 0 1 {name=l26 sig_type=std_logic lab=t2}
C {lab_pin.sym} 620 250 0 1 {name=l27 sig_type=std_logic lab=vdd}
