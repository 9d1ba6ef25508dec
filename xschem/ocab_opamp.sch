v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OCAB two-stage op-amp with free class-AB output} -660 -130 0 0 0.45 0.45 {}
T {MT: 6 uA tail, six bias units} -660 850 0 0 0.3 0.3 {}
T {M1, M2: weak inversion for gm and 1/f noise} -660 878 0 0 0.3 0.3 {}
T {MKA, MKB: 0.5 uA bleed, no latched state with the pair off} -660 906 0 0 0.3 0.3 {}
T {M3, M4: 3.5 uA load, 3.5 times the CMFB diode, two fingers so each row ends on vss} -660 934 0 0 0.3 0.3 {}
T {CC1, CC2: 1.85 pF Miller, 5 MHz unity gain} -660 962 0 0 0.3 0.3 {}
T {RZ1, RZ2: 12 kOhm, zero past the output pole} -660 990 0 0 0.3 0.3 {}
T {MNA, MNB: output sink, two fingers, long and narrow so xa keeps the loads saturated at 125 C} -660 1018 0 0 0.3 0.3 {}
T {MPA, MPB: output source, small gate against tunnelling} -660 1046 0 0 0.3 0.3 {}
T {CBA, CBB: 1.85 pF battery, holds the 12 kHz coupling against the wide diode} -660 1074 0 0 0.3 0.3 {}
T {MDA, MDB: cut-off diode in a vbp well, 0.2u passes more than 0.13u at -40 C} -660 1102 0 0 0.3 0.3 {}
T {MSA, MSB: set the battery while init is high, 2u long so the battery does not load xa at the crossover} -660 1130 0 0 0.3 0.3 {}
T {MI1, MI2: init inverter} -660 1158 0 0 0.3 0.3 {}
T {MR1, MR3: init resets integrator, long against 125 C leakage} -660 1186 0 0 0.3 0.3 {}
T {X1: continuous-time CMFB} -660 1214 0 0 0.3 0.3 {}
T {MQD: end dummies of the input quad on tail, gates off, so no input device sits at a row end} -660 1242 0 0 0.3 0.3 {}
T {MPDA, MPDB, MNDA, MNDB, MLD: end dummies of the output and load rows, tied to their rail} -660 1270 0 0 0.3 0.3 {}
T {Bodies not drawn go to vdd (PMOS) or vss (NMOS).} -660 1298 0 0 0.3 0.3 {}
N -500 -40 -500 160 {}
N -500 380 -500 800 {}
N -500 190 -500 250 {}
N -500 250 -500 350 {}
N -500 250 -320 250 {}
N -320 310 -320 320 {}
N -320 225 -320 235 {}
N -320 235 -220 235 {}
N -460 160 -420 160 {}
N -420 160 -320 160 {}
N -420 80 -420 160 {}
N -320 140 -320 160 {}
N -320 160 -320 165 {}
N -220 -40 -220 110 {}
N -220 450 -220 800 {}
N -180 450 0 450 {}
N -420 5 -420 50 {}
N -420 5 -320 5 {}
N -320 5 -320 110 {}
N -320 5 -280 5 {}
N -280 5 -280 110 {}
N -280 110 -260 110 {}
N -110 170 -110 200 {}
N -460 380 -220 380 {}
N -220 380 -110 380 {}
N -220 140 -220 235 {}
N -220 235 -220 380 {}
N -220 380 -220 420 {}
N -110 260 -110 380 {}
N -120 670 -120 690 {}
N -120 750 -120 770 {}
N 500 -40 500 160 {}
N 500 380 500 800 {}
N 500 190 500 250 {}
N 500 250 500 350 {}
N 320 250 500 250 {}
N 320 310 320 320 {}
N 320 225 320 235 {}
N 220 235 320 235 {}
N 420 160 460 160 {}
N 320 160 420 160 {}
N 420 80 420 160 {}
N 320 140 320 160 {}
N 320 160 320 165 {}
N 220 -40 220 110 {}
N 220 450 220 800 {}
N 0 450 180 450 {}
N 420 5 420 50 {}
N 320 5 420 5 {}
N 320 5 320 110 {}
N 280 5 320 5 {}
N 280 5 280 110 {}
N 260 110 280 110 {}
N 110 170 110 200 {}
N 220 380 460 380 {}
N 110 380 220 380 {}
N 220 140 220 235 {}
N 220 235 220 380 {}
N 220 380 220 420 {}
N 110 260 110 380 {}
N 120 670 120 690 {}
N 120 750 120 770 {}
N 0 -40 0 100 {}
N 0 130 0 170 {}
N -110 170 0 170 {}
N 0 170 110 170 {}
N 0 450 0 490 {}
N 0 650 0 800 {}
N -560 250 -500 250 {}
N 500 250 600 250 {}
N -430 690 -430 800 {}
N -430 530 -430 580 {}
N -430 610 -430 635 {}
N -430 635 -430 660 {}
N -430 635 -350 635 {}
N -470 580 -470 770 {}
N -600 -40 -500 -40 {}
N -500 -40 -220 -40 {}
N -220 -40 0 -40 {}
N 0 -40 220 -40 {}
N 220 -40 500 -40 {}
N -600 800 -500 800 {}
N -500 800 -430 800 {}
N -430 800 -220 800 {}
N -220 800 0 800 {}
N 0 800 220 800 {}
N 220 800 500 800 {}
C {iopin.sym} -600 -40 0 1 {name=p1 lab=vdd}
C {iopin.sym} -600 800 0 1 {name=p2 lab=vss}
C {ipin.sym} -600 150 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 190 0 0 {name=p4 lab=inn}
C {ipin.sym} -600 310 0 0 {name=p5 lab=vcm}
C {ipin.sym} -600 350 0 0 {name=p6 lab=vbp}
C {ipin.sym} -600 390 0 0 {name=p7 lab=init}
C {opin.sym} 600 200 0 0 {name=p8 lab=outp}
C {opin.sym} 600 250 0 0 {name=p9 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 100 0 0 {name=MT l=1u w=12u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.4p ad=2.4p ps=14.4u pd=14.4u}
C {sg13g2_pr/sg13_lv_pmos.sym} -130 230 0 0 {name=M1 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.8p ad=4.8p ps=25.6u pd=25.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} 130 230 0 1 {name=M2 l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=4.8p ad=4.8p ps=25.6u pd=25.6u}
C {sg13g2_pr/sg13_lv_pmos.sym} -240 110 0 0 {name=MKA l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.35p ad=0.35p ps=2.7u pd=2.7u}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 110 0 1 {name=MKB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.35p ad=0.35p ps=2.7u pd=2.7u}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 450 0 1 {name=M3 l=2u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.7p ad=0.7p ps=4.3u pd=4.3u}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 450 0 0 {name=M4 l=2u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.7p ad=0.7p ps=4.3u pd=4.3u}
C {sg13g2_pr/cap_cmim.sym} -320 280 2 0 {name=CC1 w=35e-6 l=35e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 280 2 1 {name=CC2 w=35e-6 l=35e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -320 350 2 0 {name=RZ1 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1 value=12k}
C {sg13g2_pr/rhigh.sym} 320 350 2 1 {name=RZ2 w=0.5u l=4u model=rhigh body=vss spiceprefix=X b=0 m=1 value=12k}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 380 0 1 {name=MNA l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4p ad=0.4p ps=2.8u pd=2.8u}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 380 0 0 {name=MNB l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.4p ad=0.4p ps=2.8u pd=2.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} -480 160 0 1 {name=MPA l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.8p ad=0.8p ps=4.8u pd=4.8u}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 160 0 0 {name=MPB l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.8p ad=0.8p ps=4.8u pd=4.8u}
C {sg13g2_pr/cap_cmim.sym} -320 195 2 0 {name=CBA w=35e-6 l=35e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 320 195 2 1 {name=CBB w=35e-6 l=35e-6 model=cap_cmim m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 110 0 1 {name=MDA l=0.2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=35p ad=32p ps=187u pd=166.4u}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 110 0 0 {name=MDB l=0.2u w=160u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=35p ad=32p ps=187u pd=166.4u}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 50 0 1 {name=MSA l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.175p ad=0.175p ps=1.7u pd=1.7u}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 50 0 0 {name=MSB l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.175p ad=0.175p ps=1.7u pd=1.7u}
C {sg13g2_pr/sg13_lv_nmos.sym} -450 690 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.105p ad=0.105p ps=1.3u pd=1.3u}
C {sg13g2_pr/sg13_lv_pmos.sym} -450 580 0 0 {name=MI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.21p ad=0.21p ps=1.9u pd=1.9u}
C {sg13g2_pr/sg13_lv_nmos.sym} -140 720 0 0 {name=MR1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.175p ad=0.175p ps=1.7u pd=1.7u}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 720 0 1 {name=MR3 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.175p ad=0.175p ps=1.7u pd=1.7u}
C {ocab_cmfb.sym} 0 570 0 0 {name=X1}
C {lab_wire.sym} -320 315 0 1 {name=l1 sig_type=std_logic lab=za}
C {lab_wire.sym} -440 160 0 1 {name=l2 sig_type=std_logic lab=ya}
C {lab_pin.sym} -380 50 0 1 {name=l3 sig_type=std_logic lab=initn}
C {lab_wire.sym} -100 450 0 1 {name=l4 sig_type=std_logic lab=cmc}
C {lab_pin.sym} -420 5 0 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -110 230 0 0 {name=l6 sig_type=std_logic lab=vdd hide_texts=true}
C {lab_pin.sym} -150 230 0 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_wire.sym} -165 380 0 1 {name=l8 sig_type=std_logic lab=xa}
C {lab_pin.sym} -120 720 0 0 {name=l9 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} -120 670 0 1 {name=l10 sig_type=std_logic lab=outp}
C {lab_pin.sym} -120 770 0 1 {name=l11 sig_type=std_logic lab=inn}
C {lab_pin.sym} -160 720 0 0 {name=l12 sig_type=std_logic lab=init}
C {lab_wire.sym} 320 315 0 0 {name=l13 sig_type=std_logic lab=zb}
C {lab_wire.sym} 440 160 0 0 {name=l14 sig_type=std_logic lab=yb}
C {lab_pin.sym} 380 50 0 0 {name=l15 sig_type=std_logic lab=initn}
C {lab_pin.sym} 420 5 0 1 {name=l16 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 110 230 0 0 {name=l17 sig_type=std_logic lab=vdd hide_texts=true}
C {lab_pin.sym} 150 230 0 1 {name=l18 sig_type=std_logic lab=inn}
C {lab_wire.sym} 165 380 0 0 {name=l19 sig_type=std_logic lab=xb}
C {lab_pin.sym} 120 720 0 0 {name=l20 sig_type=std_logic lab=vss hide_texts=true}
C {lab_pin.sym} 120 670 0 0 {name=l21 sig_type=std_logic lab=outn}
C {lab_pin.sym} 120 770 0 0 {name=l22 sig_type=std_logic lab=inp}
C {lab_pin.sym} 160 720 0 1 {name=l23 sig_type=std_logic lab=init}
C {lab_wire.sym} -60 170 0 1 {name=l24 sig_type=std_logic lab=tail}
C {lab_pin.sym} -40 100 0 0 {name=l25 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -80 530 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 550 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} -80 570 0 0 {name=l28 sig_type=std_logic lab=outn}
C {lab_pin.sym} -80 590 0 0 {name=l29 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 610 0 0 {name=l30 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -560 250 0 0 {name=l31 sig_type=std_logic lab=outp}
C {lab_pin.sym} -430 530 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -350 635 0 1 {name=l33 sig_type=std_logic lab=initn}
C {lab_pin.sym} -470 770 0 1 {name=l34 sig_type=std_logic lab=init}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MQD l=1u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=6.6p ad=6.6p ps=38.2u pd=38.2u}
C {lab_pin.sym} 780 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -30 0 1 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 30 0 1 {name=l42 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MPDA l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.1p ad=1.1p ps=7.1u pd=7.1u}
C {lab_pin.sym} 780 150 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 120 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 180 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 150 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MPDB l=0.3u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.1p ad=1.1p ps=7.1u pd=7.1u}
C {lab_pin.sym} 780 300 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 270 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 330 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 300 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 450 0 0 {name=MNDA l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.55p ad=0.55p ps=4.1u pd=4.1u}
C {lab_pin.sym} 780 450 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 420 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 480 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 450 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNDB l=1u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.55p ad=0.55p ps=4.1u pd=4.1u}
C {lab_pin.sym} 780 600 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 570 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 750 0 0 {name=MLD l=2u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.9625p ad=0.9625p ps=6.35u pd=6.35u}
C {lab_pin.sym} 780 750 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 720 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 780 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 750 0 1 {name=l63 sig_type=std_logic lab=vss}
