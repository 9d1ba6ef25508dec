v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=vcm}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=init}
C {opin.sym} -600 -120 0 0 {name=p8 lab=outp}
C {opin.sym} -600 -80 0 0 {name=p9 lab=outn}
T {OCAB two-stage op-amp with free class-AB output} -600 -600 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MT l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.88p ad=2.28p ps=18.88u pd=14.28u}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {6 uA tail, six bias units} 40 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 420 30 0 0 {name=l5 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 0 0 1 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {weak inversion for gm and 1/f noise} 440 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.36p ad=4.56p ps=38.12u pd=25.52u}
C {lab_pin.sym} 820 30 0 0 {name=l9 sig_type=std_logic lab=xb}
C {lab_pin.sym} 780 0 0 1 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 820 -30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {weak inversion for gm and 1/f noise} 840 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MKA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1220 30 0 0 {name=l13 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1180 0 0 1 {name=l14 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {0.5 uA bleed, no latched state with the pair off} 1240 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MKB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1620 30 0 0 {name=l17 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1580 0 0 1 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {0.5 uA bleed, no latched state with the pair off} 1640 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=M3 l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1980 0 0 1 {name=l22 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 2020 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {3.5 uA load, 3.5 times the CMFB diode} 2040 45 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M4 l=2u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.19p ad=1.19p ps=7.68u pd=7.68u}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=xb}
C {lab_pin.sym} -20 300 0 1 {name=l26 sig_type=std_logic lab=cmc}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=vss}
T {3.5 uA load, 3.5 times the CMFB diode} 40 345 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=CC1 w=35u l=35u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l29 sig_type=std_logic lab=za}
C {lab_pin.sym} 400 330 0 0 {name=l30 sig_type=std_logic lab=outp}
T {1.85 pF Miller, 5 MHz unity gain} 440 345 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=CC2 w=35u l=35u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l31 sig_type=std_logic lab=zb}
C {lab_pin.sym} 800 330 0 0 {name=l32 sig_type=std_logic lab=outn}
T {1.85 pF Miller, 5 MHz unity gain} 840 345 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=RZ1 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l33 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1200 330 0 0 {name=l34 sig_type=std_logic lab=za}
T {12 kOhm, zero past the output pole} 1240 345 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=RZ2 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 0 {name=l35 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1600 330 0 0 {name=l36 sig_type=std_logic lab=zb}
T {12 kOhm, zero past the output pole} 1640 345 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MNA l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 2020 270 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 300 0 1 {name=l38 sig_type=std_logic lab=xa}
C {lab_pin.sym} 2020 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l40 sig_type=std_logic lab=vss}
T {output sink, two fingers, long and narrow so xa keeps the loads saturated at 125 C} 2040 345 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNB l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} -20 600 0 1 {name=l42 sig_type=std_logic lab=xb}
C {lab_pin.sym} 20 630 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {output sink, two fingers, long and narrow so xa keeps the loads saturated at 125 C} 40 645 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPA l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 420 630 0 0 {name=l45 sig_type=std_logic lab=outp}
C {lab_pin.sym} 380 600 0 1 {name=l46 sig_type=std_logic lab=ya}
C {lab_pin.sym} 420 570 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 600 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {output source, small gate against tunnelling} 440 645 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPB l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 820 630 0 0 {name=l49 sig_type=std_logic lab=outn}
C {lab_pin.sym} 780 600 0 1 {name=l50 sig_type=std_logic lab=yb}
C {lab_pin.sym} 820 570 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {output source, small gate against tunnelling} 840 645 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CBA w=35u l=35u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 0 {name=l53 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1200 630 0 0 {name=l54 sig_type=std_logic lab=ya}
T {1.85 pF battery, holds the 12 kHz coupling against the wide diode} 1240 645 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CBB w=35u l=35u model=cap_cmim m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l55 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1600 630 0 0 {name=l56 sig_type=std_logic lab=yb}
T {1.85 pF battery, holds the 12 kHz coupling against the wide diode} 1640 645 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 600 0 0 {name=MDA l=0.2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {lab_pin.sym} 2020 630 0 0 {name=l57 sig_type=std_logic lab=ya}
C {lab_pin.sym} 1980 600 0 1 {name=l58 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 570 0 0 {name=l59 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2020 600 0 0 {name=l60 sig_type=std_logic lab=vbp}
T {cut-off diode in a vbp well, 0.2u passes more than 0.13u at -40 C} 2040 645 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MDB l=0.2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=33.4p ad=30.4p ps=186.68u pd=166.08u}
C {lab_pin.sym} 20 930 0 0 {name=l61 sig_type=std_logic lab=yb}
C {lab_pin.sym} -20 900 0 1 {name=l62 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 870 0 0 {name=l63 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 900 0 0 {name=l64 sig_type=std_logic lab=vbp}
T {cut-off diode in a vbp well, 0.2u passes more than 0.13u at -40 C} 40 945 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MSA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 930 0 0 {name=l65 sig_type=std_logic lab=ya}
C {lab_pin.sym} 380 900 0 1 {name=l66 sig_type=std_logic lab=initn}
C {lab_pin.sym} 420 870 0 0 {name=l67 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 420 900 0 0 {name=l68 sig_type=std_logic lab=vbp}
T {sets the battery while init is high} 440 945 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MSB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 820 930 0 0 {name=l69 sig_type=std_logic lab=yb}
C {lab_pin.sym} 780 900 0 1 {name=l70 sig_type=std_logic lab=initn}
C {lab_pin.sym} 820 870 0 0 {name=l71 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 900 0 0 {name=l72 sig_type=std_logic lab=vbp}
T {sets the battery while init is high} 840 945 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1220 870 0 0 {name=l73 sig_type=std_logic lab=initn}
C {lab_pin.sym} 1180 900 0 1 {name=l74 sig_type=std_logic lab=init}
C {lab_pin.sym} 1220 930 0 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 900 0 0 {name=l76 sig_type=std_logic lab=vss}
T {init inverter} 1240 945 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1620 930 0 0 {name=l77 sig_type=std_logic lab=initn}
C {lab_pin.sym} 1580 900 0 1 {name=l78 sig_type=std_logic lab=init}
C {lab_pin.sym} 1620 870 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 900 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {init inverter} 1640 945 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MR1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 870 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1980 900 0 1 {name=l82 sig_type=std_logic lab=init}
C {lab_pin.sym} 2020 930 0 0 {name=l83 sig_type=std_logic lab=inn}
C {lab_pin.sym} 2020 900 0 0 {name=l84 sig_type=std_logic lab=vss}
T {init resets integrator, long against 125 C leakage} 2040 945 0 0 0.18 0.18 {layer=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MR3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 1170 0 0 {name=l89 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 1200 0 1 {name=l90 sig_type=std_logic lab=init}
C {lab_pin.sym} 420 1230 0 0 {name=l91 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 1200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {init resets integrator, long against 125 C leakage} 440 1245 0 0 0.18 0.18 {layer=4}
C {ocab_cmfb.sym} 1200 1200 0 0 {name=X1}
C {lab_pin.sym} 1140 1140 0 0 {name=l97 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1160 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1180 0 0 {name=l99 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1140 1200 0 0 {name=l100 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1140 1220 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1140 1240 0 0 {name=l102 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1140 1260 0 0 {name=l103 sig_type=std_logic lab=cmc}
T {continuous-time CMFB} 1240 1245 0 0 0.18 0.18 {layer=4}
