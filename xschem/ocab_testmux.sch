v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 80 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 120 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 160 0 0 {name=p5 lab=finp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=finn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=lpp}
C {iopin.sym} -400 280 0 0 {name=p8 lab=lpn}
C {iopin.sym} -400 320 0 0 {name=p9 lab=bpp}
C {iopin.sym} -400 360 0 0 {name=p10 lab=bpn}
C {iopin.sym} -400 400 0 0 {name=p11 lab=o1p}
C {iopin.sym} -400 440 0 0 {name=p12 lab=o1n}
C {iopin.sym} -400 480 0 0 {name=p13 lab=tbusp}
C {iopin.sym} -400 520 0 0 {name=p14 lab=tbusn}
C {ipin.sym} -400 560 0 0 {name=p15 lab=en_lp}
C {ipin.sym} -400 600 0 0 {name=p16 lab=en_bp}
C {ipin.sym} -400 640 0 0 {name=p17 lab=en_op}
C {ipin.sym} -400 680 0 0 {name=p18 lab=en_inj}
C {ipin.sym} -400 720 0 0 {name=p19 lab=en_in}
T {OCAB test mux} -420 -120 0 0 0.4 0.4 {}
T {Each path is a transmission gate. Its drivers turn a gate off faster than they turn one on.} -420 -70 0 0 0.25 0.25 {}
T {Drivers, break before make} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MPin1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l21 sig_type=std_logic lab=in_pgate}
C {lab_pin.sym} 80 0 0 0 {name=l22 sig_type=std_logic lab=en_in}
C {lab_pin.sym} 120 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
T {1/0.13 strong pull-up turns the path's PMOS off fast.} 260 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 120 0 0 {name=MNin1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 90 0 1 {name=l24 sig_type=std_logic lab=in_pgate}
C {lab_pin.sym} 120 150 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 120 0 0 {name=l26 sig_type=std_logic lab=en_in}
C {lab_pin.sym} 120 120 0 1 {name=l27 sig_type=std_logic lab=vss}
T {0.15/4 weak pull-down turns the PMOS on slowly.} 260 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=MPin2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 -30 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 30 0 1 {name=l29 sig_type=std_logic lab=in_ngate}
C {lab_pin.sym} 730 0 0 0 {name=l30 sig_type=std_logic lab=in_pgate}
C {lab_pin.sym} 770 0 0 1 {name=l31 sig_type=std_logic lab=vdd}
T {0.15/4 weak pull-up turns the NMOS on slowly.} 910 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 120 0 0 {name=MNin2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 770 90 0 1 {name=l32 sig_type=std_logic lab=in_ngate}
C {lab_pin.sym} 770 150 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 120 0 0 {name=l34 sig_type=std_logic lab=in_pgate}
C {lab_pin.sym} 770 120 0 1 {name=l35 sig_type=std_logic lab=vss}
T {0.5/0.13 strong pull-down turns the path's NMOS off fast.} 910 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=MPlp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 270 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 330 0 1 {name=l37 sig_type=std_logic lab=lp_pgate}
C {lab_pin.sym} 80 300 0 0 {name=l38 sig_type=std_logic lab=en_lp}
C {lab_pin.sym} 120 300 0 1 {name=l39 sig_type=std_logic lab=vdd}
T {1/0.13 strong pull-up turns the path's PMOS off fast.} 260 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 420 0 0 {name=MNlp1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 390 0 1 {name=l40 sig_type=std_logic lab=lp_pgate}
C {lab_pin.sym} 120 450 0 1 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 420 0 0 {name=l42 sig_type=std_logic lab=en_lp}
C {lab_pin.sym} 120 420 0 1 {name=l43 sig_type=std_logic lab=vss}
T {0.15/4 weak pull-down turns the PMOS on slowly.} 260 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=MPlp2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 270 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 330 0 1 {name=l45 sig_type=std_logic lab=lp_ngate}
C {lab_pin.sym} 730 300 0 0 {name=l46 sig_type=std_logic lab=lp_pgate}
C {lab_pin.sym} 770 300 0 1 {name=l47 sig_type=std_logic lab=vdd}
T {0.15/4 weak pull-up turns the NMOS on slowly.} 910 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 420 0 0 {name=MNlp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 770 390 0 1 {name=l48 sig_type=std_logic lab=lp_ngate}
C {lab_pin.sym} 770 450 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 420 0 0 {name=l50 sig_type=std_logic lab=lp_pgate}
C {lab_pin.sym} 770 420 0 1 {name=l51 sig_type=std_logic lab=vss}
T {0.5/0.13 strong pull-down turns the path's NMOS off fast.} 910 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 600 0 0 {name=MPbp1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 570 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 630 0 1 {name=l53 sig_type=std_logic lab=bp_pgate}
C {lab_pin.sym} 80 600 0 0 {name=l54 sig_type=std_logic lab=en_bp}
C {lab_pin.sym} 120 600 0 1 {name=l55 sig_type=std_logic lab=vdd}
T {1/0.13 strong pull-up turns the path's PMOS off fast.} 260 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 720 0 0 {name=MNbp1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 690 0 1 {name=l56 sig_type=std_logic lab=bp_pgate}
C {lab_pin.sym} 120 750 0 1 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 720 0 0 {name=l58 sig_type=std_logic lab=en_bp}
C {lab_pin.sym} 120 720 0 1 {name=l59 sig_type=std_logic lab=vss}
T {0.15/4 weak pull-down turns the PMOS on slowly.} 260 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 600 0 0 {name=MPbp2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 570 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 630 0 1 {name=l61 sig_type=std_logic lab=bp_ngate}
C {lab_pin.sym} 730 600 0 0 {name=l62 sig_type=std_logic lab=bp_pgate}
C {lab_pin.sym} 770 600 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {0.15/4 weak pull-up turns the NMOS on slowly.} 910 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 720 0 0 {name=MNbp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 770 690 0 1 {name=l64 sig_type=std_logic lab=bp_ngate}
C {lab_pin.sym} 770 750 0 1 {name=l65 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 720 0 0 {name=l66 sig_type=std_logic lab=bp_pgate}
C {lab_pin.sym} 770 720 0 1 {name=l67 sig_type=std_logic lab=vss}
T {0.5/0.13 strong pull-down turns the path's NMOS off fast.} 910 695 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 900 0 0 {name=MPop1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 870 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 930 0 1 {name=l69 sig_type=std_logic lab=op_pgate}
C {lab_pin.sym} 80 900 0 0 {name=l70 sig_type=std_logic lab=en_op}
C {lab_pin.sym} 120 900 0 1 {name=l71 sig_type=std_logic lab=vdd}
T {1/0.13 strong pull-up turns the path's PMOS off fast.} 260 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1020 0 0 {name=MNop1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 990 0 1 {name=l72 sig_type=std_logic lab=op_pgate}
C {lab_pin.sym} 120 1050 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1020 0 0 {name=l74 sig_type=std_logic lab=en_op}
C {lab_pin.sym} 120 1020 0 1 {name=l75 sig_type=std_logic lab=vss}
T {0.15/4 weak pull-down turns the PMOS on slowly.} 260 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 900 0 0 {name=MPop2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 870 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 930 0 1 {name=l77 sig_type=std_logic lab=op_ngate}
C {lab_pin.sym} 730 900 0 0 {name=l78 sig_type=std_logic lab=op_pgate}
C {lab_pin.sym} 770 900 0 1 {name=l79 sig_type=std_logic lab=vdd}
T {0.15/4 weak pull-up turns the NMOS on slowly.} 910 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1020 0 0 {name=MNop2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 770 990 0 1 {name=l80 sig_type=std_logic lab=op_ngate}
C {lab_pin.sym} 770 1050 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 1020 0 0 {name=l82 sig_type=std_logic lab=op_pgate}
C {lab_pin.sym} 770 1020 0 1 {name=l83 sig_type=std_logic lab=vss}
T {0.5/0.13 strong pull-down turns the path's NMOS off fast.} 910 995 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1200 0 0 {name=MPinj1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 120 1170 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 1230 0 1 {name=l85 sig_type=std_logic lab=inj_pgate}
C {lab_pin.sym} 80 1200 0 0 {name=l86 sig_type=std_logic lab=en_inj}
C {lab_pin.sym} 120 1200 0 1 {name=l87 sig_type=std_logic lab=vdd}
T {1/0.13 strong pull-up turns the path's PMOS off fast.} 260 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1320 0 0 {name=MNinj1 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 120 1290 0 1 {name=l88 sig_type=std_logic lab=inj_pgate}
C {lab_pin.sym} 120 1350 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 1320 0 0 {name=l90 sig_type=std_logic lab=en_inj}
C {lab_pin.sym} 120 1320 0 1 {name=l91 sig_type=std_logic lab=vss}
T {0.15/4 weak pull-down turns the PMOS on slowly.} 260 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1200 0 0 {name=MPinj2 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 1170 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 770 1230 0 1 {name=l93 sig_type=std_logic lab=inj_ngate}
C {lab_pin.sym} 730 1200 0 0 {name=l94 sig_type=std_logic lab=inj_pgate}
C {lab_pin.sym} 770 1200 0 1 {name=l95 sig_type=std_logic lab=vdd}
T {0.15/4 weak pull-up turns the NMOS on slowly.} 910 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1320 0 0 {name=MNinj2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 770 1290 0 1 {name=l96 sig_type=std_logic lab=inj_ngate}
C {lab_pin.sym} 770 1350 0 1 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 730 1320 0 0 {name=l98 sig_type=std_logic lab=inj_pgate}
C {lab_pin.sym} 770 1320 0 1 {name=l99 sig_type=std_logic lab=vss}
T {0.5/0.13 strong pull-down turns the path's NMOS off fast.} 910 1295 0 0 0.2 0.2 {}
T {Input pass gate, closed while injection is off} 1480 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNpassp l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 -30 0 1 {name=l100 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1520 30 0 1 {name=l101 sig_type=std_logic lab=finp}
C {lab_pin.sym} 1480 0 0 0 {name=l102 sig_type=std_logic lab=in_ngate}
C {lab_pin.sym} 1520 0 0 1 {name=l103 sig_type=std_logic lab=vss}
T {2/0.3. L 0.3 keeps Vth low at ss. Wide, because at the +18 dB step each input sees 1.1 MOhm.} 1660 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 120 0 0 {name=MPpassp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {lab_pin.sym} 1520 90 0 1 {name=l104 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1520 150 0 1 {name=l105 sig_type=std_logic lab=finp}
C {lab_pin.sym} 1480 120 0 0 {name=l106 sig_type=std_logic lab=in_pgate}
C {lab_pin.sym} 1520 120 0 1 {name=l107 sig_type=std_logic lab=vdd}
T {8/0.3 carries the top of the input range. The pair stays under 7 kOhm from 0.3 to 0.7 V at ss.} 1660 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNpassn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 270 0 1 {name=l108 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 330 0 1 {name=l109 sig_type=std_logic lab=finn}
C {lab_pin.sym} 1480 300 0 0 {name=l110 sig_type=std_logic lab=in_ngate}
C {lab_pin.sym} 1520 300 0 1 {name=l111 sig_type=std_logic lab=vss}
T {2/0.3. L 0.3 keeps Vth low at ss. Wide, because at the +18 dB step each input sees 1.1 MOhm.} 1660 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 420 0 0 {name=MPpassn l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {lab_pin.sym} 1520 390 0 1 {name=l112 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1520 450 0 1 {name=l113 sig_type=std_logic lab=finn}
C {lab_pin.sym} 1480 420 0 0 {name=l114 sig_type=std_logic lab=in_pgate}
C {lab_pin.sym} 1520 420 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {8/0.3 carries the top of the input range. The pair stays under 7 kOhm from 0.3 to 0.7 V at ss.} 1660 395 0 0 0.2 0.2 {}
T {Injection gate, bus to filter input} 1480 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 700 0 0 {name=MNinjp l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 670 0 1 {name=l116 sig_type=std_logic lab=tbusp}
C {lab_pin.sym} 1520 730 0 1 {name=l117 sig_type=std_logic lab=finp}
C {lab_pin.sym} 1480 700 0 0 {name=l118 sig_type=std_logic lab=inj_ngate}
C {lab_pin.sym} 1520 700 0 1 {name=l119 sig_type=std_logic lab=vss}
T {Same as the input pass NMOS, so the injected and pin gains match.} 1660 675 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 820 0 0 {name=MPinjp l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {lab_pin.sym} 1520 790 0 1 {name=l120 sig_type=std_logic lab=tbusp}
C {lab_pin.sym} 1520 850 0 1 {name=l121 sig_type=std_logic lab=finp}
C {lab_pin.sym} 1480 820 0 0 {name=l122 sig_type=std_logic lab=inj_pgate}
C {lab_pin.sym} 1520 820 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {Same as the input pass PMOS, so the injected and pin gains match.} 1660 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1000 0 0 {name=MNinjn l=0.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1520 970 0 1 {name=l124 sig_type=std_logic lab=tbusn}
C {lab_pin.sym} 1520 1030 0 1 {name=l125 sig_type=std_logic lab=finn}
C {lab_pin.sym} 1480 1000 0 0 {name=l126 sig_type=std_logic lab=inj_ngate}
C {lab_pin.sym} 1520 1000 0 1 {name=l127 sig_type=std_logic lab=vss}
T {Same as the input pass NMOS, so the injected and pin gains match.} 1660 975 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1120 0 0 {name=MPinjn l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=2.72p ad=2.72p ps=16.7u pd=16.7u}
C {lab_pin.sym} 1520 1090 0 1 {name=l128 sig_type=std_logic lab=tbusn}
C {lab_pin.sym} 1520 1150 0 1 {name=l129 sig_type=std_logic lab=finn}
C {lab_pin.sym} 1480 1120 0 0 {name=l130 sig_type=std_logic lab=inj_pgate}
C {lab_pin.sym} 1520 1120 0 1 {name=l131 sig_type=std_logic lab=vdd}
T {Same as the input pass PMOS, so the injected and pin gains match.} 1660 1095 0 0 0.2 0.2 {}
T {Taps to the test bus, each 100 kOhm then a gate} 2380 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 2400 60 0 0 {name=Rlpp w=0.5e-6 l=30.78e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 30 0 0 {name=l132 sig_type=std_logic lab=lpp}
C {lab_pin.sym} 2400 90 0 0 {name=l133 sig_type=std_logic lab=lpp_tap}
T {100 kOhm rhigh (l 30.78 um) keeps the 10 pF bus off the op-amp output.} 2560 35 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 0 0 0 {name=MNlpp l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 -30 0 1 {name=l134 sig_type=std_logic lab=lpp_tap}
C {lab_pin.sym} 2920 30 0 1 {name=l135 sig_type=std_logic lab=tbusp}
C {lab_pin.sym} 2880 0 0 0 {name=l136 sig_type=std_logic lab=lp_ngate}
C {lab_pin.sym} 2920 0 0 1 {name=l137 sig_type=std_logic lab=vss}
T {0.3/0.25, near minimum, so an off tap leaks under 10 nA at ff 125 C.} 3060 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 120 0 0 {name=MPlpp l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2920 90 0 1 {name=l138 sig_type=std_logic lab=lpp_tap}
C {lab_pin.sym} 2920 150 0 1 {name=l139 sig_type=std_logic lab=tbusp}
C {lab_pin.sym} 2880 120 0 0 {name=l140 sig_type=std_logic lab=lp_pgate}
C {lab_pin.sym} 2920 120 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {0.6/0.25 keeps the gate under 50 kOhm at ss over the tap swing.} 3060 95 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 360 0 0 {name=Rlpn w=0.5e-6 l=30.78e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 330 0 0 {name=l142 sig_type=std_logic lab=lpn}
C {lab_pin.sym} 2400 390 0 0 {name=l143 sig_type=std_logic lab=lpn_tap}
T {100 kOhm rhigh (l 30.78 um) keeps the 10 pF bus off the op-amp output.} 2560 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 300 0 0 {name=MNlpn l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 270 0 1 {name=l144 sig_type=std_logic lab=lpn_tap}
C {lab_pin.sym} 2920 330 0 1 {name=l145 sig_type=std_logic lab=tbusn}
C {lab_pin.sym} 2880 300 0 0 {name=l146 sig_type=std_logic lab=lp_ngate}
C {lab_pin.sym} 2920 300 0 1 {name=l147 sig_type=std_logic lab=vss}
T {0.3/0.25, near minimum, so an off tap leaks under 10 nA at ff 125 C.} 3060 275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 420 0 0 {name=MPlpn l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2920 390 0 1 {name=l148 sig_type=std_logic lab=lpn_tap}
C {lab_pin.sym} 2920 450 0 1 {name=l149 sig_type=std_logic lab=tbusn}
C {lab_pin.sym} 2880 420 0 0 {name=l150 sig_type=std_logic lab=lp_pgate}
C {lab_pin.sym} 2920 420 0 1 {name=l151 sig_type=std_logic lab=vdd}
T {0.6/0.25 keeps the gate under 50 kOhm at ss over the tap swing.} 3060 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 660 0 0 {name=Rbpp w=0.5e-6 l=30.78e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 630 0 0 {name=l152 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 2400 690 0 0 {name=l153 sig_type=std_logic lab=bpp_tap}
T {100 kOhm rhigh (l 30.78 um) keeps the 10 pF bus off the op-amp output.} 2560 635 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 600 0 0 {name=MNbpp l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 570 0 1 {name=l154 sig_type=std_logic lab=bpp_tap}
C {lab_pin.sym} 2920 630 0 1 {name=l155 sig_type=std_logic lab=tbusp}
C {lab_pin.sym} 2880 600 0 0 {name=l156 sig_type=std_logic lab=bp_ngate}
C {lab_pin.sym} 2920 600 0 1 {name=l157 sig_type=std_logic lab=vss}
T {0.3/0.25, near minimum, so an off tap leaks under 10 nA at ff 125 C.} 3060 575 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 720 0 0 {name=MPbpp l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2920 690 0 1 {name=l158 sig_type=std_logic lab=bpp_tap}
C {lab_pin.sym} 2920 750 0 1 {name=l159 sig_type=std_logic lab=tbusp}
C {lab_pin.sym} 2880 720 0 0 {name=l160 sig_type=std_logic lab=bp_pgate}
C {lab_pin.sym} 2920 720 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {0.6/0.25 keeps the gate under 50 kOhm at ss over the tap swing.} 3060 695 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 960 0 0 {name=Rbpn w=0.5e-6 l=30.78e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 930 0 0 {name=l162 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 2400 990 0 0 {name=l163 sig_type=std_logic lab=bpn_tap}
T {100 kOhm rhigh (l 30.78 um) keeps the 10 pF bus off the op-amp output.} 2560 935 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 900 0 0 {name=MNbpn l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 870 0 1 {name=l164 sig_type=std_logic lab=bpn_tap}
C {lab_pin.sym} 2920 930 0 1 {name=l165 sig_type=std_logic lab=tbusn}
C {lab_pin.sym} 2880 900 0 0 {name=l166 sig_type=std_logic lab=bp_ngate}
C {lab_pin.sym} 2920 900 0 1 {name=l167 sig_type=std_logic lab=vss}
T {0.3/0.25, near minimum, so an off tap leaks under 10 nA at ff 125 C.} 3060 875 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1020 0 0 {name=MPbpn l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2920 990 0 1 {name=l168 sig_type=std_logic lab=bpn_tap}
C {lab_pin.sym} 2920 1050 0 1 {name=l169 sig_type=std_logic lab=tbusn}
C {lab_pin.sym} 2880 1020 0 0 {name=l170 sig_type=std_logic lab=bp_pgate}
C {lab_pin.sym} 2920 1020 0 1 {name=l171 sig_type=std_logic lab=vdd}
T {0.6/0.25 keeps the gate under 50 kOhm at ss over the tap swing.} 3060 995 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1260 0 0 {name=Ro1p w=0.5e-6 l=30.78e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1230 0 0 {name=l172 sig_type=std_logic lab=o1p}
C {lab_pin.sym} 2400 1290 0 0 {name=l173 sig_type=std_logic lab=o1p_tap}
T {100 kOhm rhigh (l 30.78 um) keeps the 10 pF bus off the op-amp output.} 2560 1235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1200 0 0 {name=MNo1p l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 1170 0 1 {name=l174 sig_type=std_logic lab=o1p_tap}
C {lab_pin.sym} 2920 1230 0 1 {name=l175 sig_type=std_logic lab=tbusp}
C {lab_pin.sym} 2880 1200 0 0 {name=l176 sig_type=std_logic lab=op_ngate}
C {lab_pin.sym} 2920 1200 0 1 {name=l177 sig_type=std_logic lab=vss}
T {0.3/0.25, near minimum, so an off tap leaks under 10 nA at ff 125 C.} 3060 1175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1320 0 0 {name=MPo1p l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2920 1290 0 1 {name=l178 sig_type=std_logic lab=o1p_tap}
C {lab_pin.sym} 2920 1350 0 1 {name=l179 sig_type=std_logic lab=tbusp}
C {lab_pin.sym} 2880 1320 0 0 {name=l180 sig_type=std_logic lab=op_pgate}
C {lab_pin.sym} 2920 1320 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {0.6/0.25 keeps the gate under 50 kOhm at ss over the tap swing.} 3060 1295 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2400 1560 0 0 {name=Ro1n w=0.5e-6 l=30.78e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 1530 0 0 {name=l182 sig_type=std_logic lab=o1n}
C {lab_pin.sym} 2400 1590 0 0 {name=l183 sig_type=std_logic lab=o1n_tap}
T {100 kOhm rhigh (l 30.78 um) keeps the 10 pF bus off the op-amp output.} 2560 1535 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1500 0 0 {name=MNo1n l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2920 1470 0 1 {name=l184 sig_type=std_logic lab=o1n_tap}
C {lab_pin.sym} 2920 1530 0 1 {name=l185 sig_type=std_logic lab=tbusn}
C {lab_pin.sym} 2880 1500 0 0 {name=l186 sig_type=std_logic lab=op_ngate}
C {lab_pin.sym} 2920 1500 0 1 {name=l187 sig_type=std_logic lab=vss}
T {0.3/0.25, near minimum, so an off tap leaks under 10 nA at ff 125 C.} 3060 1475 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1620 0 0 {name=MPo1n l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2920 1590 0 1 {name=l188 sig_type=std_logic lab=o1n_tap}
C {lab_pin.sym} 2920 1650 0 1 {name=l189 sig_type=std_logic lab=tbusn}
C {lab_pin.sym} 2880 1620 0 0 {name=l190 sig_type=std_logic lab=op_pgate}
C {lab_pin.sym} 2920 1620 0 1 {name=l191 sig_type=std_logic lab=vdd}
T {0.6/0.25 keeps the gate under 50 kOhm at ss over the tap swing.} 3060 1595 0 0 0.2 0.2 {}
T {Wire load estimates} -600 1830 0 0 0.45 0.45 {}
C {capa.sym} -600 1950 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} -600 1920 1 0 {name=lw1a sig_type=std_logic lab=inp}
C {lab_pin.sym} -600 1980 3 0 {name=lw1b sig_type=std_logic lab=vss}
C {capa.sym} -480 1950 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} -480 1920 1 0 {name=lw2a sig_type=std_logic lab=inn}
C {lab_pin.sym} -480 1980 3 0 {name=lw2b sig_type=std_logic lab=vss}
C {capa.sym} -360 1950 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} -360 1920 1 0 {name=lw3a sig_type=std_logic lab=finp}
C {lab_pin.sym} -360 1980 3 0 {name=lw3b sig_type=std_logic lab=vss}
C {capa.sym} -240 1950 0 0 {name=CW4 m=1 value=10f}
C {lab_pin.sym} -240 1920 1 0 {name=lw4a sig_type=std_logic lab=finn}
C {lab_pin.sym} -240 1980 3 0 {name=lw4b sig_type=std_logic lab=vss}
C {capa.sym} -120 1950 0 0 {name=CW5 m=1 value=30f}
C {lab_pin.sym} -120 1920 1 0 {name=lw5a sig_type=std_logic lab=tbusp}
C {lab_pin.sym} -120 1980 3 0 {name=lw5b sig_type=std_logic lab=vss}
C {capa.sym} 0 1950 0 0 {name=CW6 m=1 value=30f}
C {lab_pin.sym} 0 1920 1 0 {name=lw6a sig_type=std_logic lab=tbusn}
C {lab_pin.sym} 0 1980 3 0 {name=lw6b sig_type=std_logic lab=vss}
C {capa.sym} 120 1950 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 120 1920 1 0 {name=lw7a sig_type=std_logic lab=lpp_tap}
C {lab_pin.sym} 120 1980 3 0 {name=lw7b sig_type=std_logic lab=vss}
C {capa.sym} 240 1950 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 240 1920 1 0 {name=lw8a sig_type=std_logic lab=lpn_tap}
C {lab_pin.sym} 240 1980 3 0 {name=lw8b sig_type=std_logic lab=vss}
C {capa.sym} 360 1950 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 360 1920 1 0 {name=lw9a sig_type=std_logic lab=bpp_tap}
C {lab_pin.sym} 360 1980 3 0 {name=lw9b sig_type=std_logic lab=vss}
C {capa.sym} 480 1950 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 480 1920 1 0 {name=lw10a sig_type=std_logic lab=bpn_tap}
C {lab_pin.sym} 480 1980 3 0 {name=lw10b sig_type=std_logic lab=vss}
C {capa.sym} 600 1950 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 600 1920 1 0 {name=lw11a sig_type=std_logic lab=o1p_tap}
C {lab_pin.sym} 600 1980 3 0 {name=lw11b sig_type=std_logic lab=vss}
C {capa.sym} 720 1950 0 0 {name=CW12 m=1 value=5f}
C {lab_pin.sym} 720 1920 1 0 {name=lw12a sig_type=std_logic lab=o1n_tap}
C {lab_pin.sym} 720 1980 3 0 {name=lw12b sig_type=std_logic lab=vss}
C {capa.sym} 840 1950 0 0 {name=CW13 m=1 value=5f}
C {lab_pin.sym} 840 1920 1 0 {name=lw13a sig_type=std_logic lab=lp_pgate}
C {lab_pin.sym} 840 1980 3 0 {name=lw13b sig_type=std_logic lab=vss}
C {capa.sym} 960 1950 0 0 {name=CW14 m=1 value=5f}
C {lab_pin.sym} 960 1920 1 0 {name=lw14a sig_type=std_logic lab=lp_ngate}
C {lab_pin.sym} 960 1980 3 0 {name=lw14b sig_type=std_logic lab=vss}
C {capa.sym} 1080 1950 0 0 {name=CW15 m=1 value=5f}
C {lab_pin.sym} 1080 1920 1 0 {name=lw15a sig_type=std_logic lab=bp_pgate}
C {lab_pin.sym} 1080 1980 3 0 {name=lw15b sig_type=std_logic lab=vss}
C {capa.sym} 1200 1950 0 0 {name=CW16 m=1 value=5f}
C {lab_pin.sym} 1200 1920 1 0 {name=lw16a sig_type=std_logic lab=bp_ngate}
C {lab_pin.sym} 1200 1980 3 0 {name=lw16b sig_type=std_logic lab=vss}
C {capa.sym} 1320 1950 0 0 {name=CW17 m=1 value=5f}
C {lab_pin.sym} 1320 1920 1 0 {name=lw17a sig_type=std_logic lab=op_pgate}
C {lab_pin.sym} 1320 1980 3 0 {name=lw17b sig_type=std_logic lab=vss}
C {capa.sym} 1440 1950 0 0 {name=CW18 m=1 value=5f}
C {lab_pin.sym} 1440 1920 1 0 {name=lw18a sig_type=std_logic lab=op_ngate}
C {lab_pin.sym} 1440 1980 3 0 {name=lw18b sig_type=std_logic lab=vss}
C {capa.sym} 1560 1950 0 0 {name=CW19 m=1 value=5f}
C {lab_pin.sym} 1560 1920 1 0 {name=lw19a sig_type=std_logic lab=inj_pgate}
C {lab_pin.sym} 1560 1980 3 0 {name=lw19b sig_type=std_logic lab=vss}
C {capa.sym} 1680 1950 0 0 {name=CW20 m=1 value=5f}
C {lab_pin.sym} 1680 1920 1 0 {name=lw20a sig_type=std_logic lab=inj_ngate}
C {lab_pin.sym} 1680 1980 3 0 {name=lw20b sig_type=std_logic lab=vss}
C {capa.sym} 1800 1950 0 0 {name=CW21 m=1 value=5f}
C {lab_pin.sym} 1800 1920 1 0 {name=lw21a sig_type=std_logic lab=in_pgate}
C {lab_pin.sym} 1800 1980 3 0 {name=lw21b sig_type=std_logic lab=vss}
C {capa.sym} 1920 1950 0 0 {name=CW22 m=1 value=5f}
C {lab_pin.sym} 1920 1920 1 0 {name=lw22a sig_type=std_logic lab=in_ngate}
C {lab_pin.sym} 1920 1980 3 0 {name=lw22b sig_type=std_logic lab=vss}
