v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocab_bias} -700 -600 0 0 0.6 0.6 {}
C {iopin.sym} -680 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -680 -440 0 1 {name=p2 lab=vss}
C {ipin.sym} -660 -400 0 0 {name=p3 lab=ibias}
C {ipin.sym} -660 -320 0 0 {name=p9 lab=pd}
C {opin.sym} 2340 -480 0 0 {name=p4 lab=vbn}
C {opin.sym} 2340 -440 0 0 {name=p5 lab=vbp}
C {opin.sym} 2340 -400 0 0 {name=p6 lab=vcm}
C {ipin.sym} -660 -360 0 0 {name=p7 lab=init_in}
C {opin.sym} 2340 -360 0 0 {name=p8 lab=init}
C {opin.sym} 2340 -320 0 0 {name=p10 lab=sleep}
T {Reference mirror} -560 -340 0 0 0.45 0.45 {}
C {sg13g2_pr/rhigh.sym} -480 0 0 0 {name=RIN w=0.5e-6 l=1.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=3.6k}
C {lab_pin.sym} -480 -30 1 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -480 30 3 0 {name=l8 sig_type=std_logic lab=vbn}
T {RIN: keeps the ibias pin and vbn
separate nets. Minimum rhigh,
3.6 kOhm, drops 18 mV at 5 uA.} -600 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -180 0 0 0 {name=MN1 l=2u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.1p ad=1.1p ps=8.2u pd=8.2u}
C {lab_pin.sym} -160 -30 1 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -160 30 3 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 0 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cmim.sym} -480 300 0 0 {name=CVBN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -480 270 1 0 {name=lh400 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -480 330 3 0 {name=lh401 sig_type=std_logic lab=vss}
T {CVBN: 20u square, 0.6 pF, bottom plate on vss.
Keeps the edges of held and sleep, which reach vbn
through the gate overlap of MO5 and MPN, off every
NMOS mirror. Without it the power-up transients
stopped at the hold's release (step too small at ibias).} -600 360 0 0 0.3 0.3 {}
T {MN1: 5 units of 1u/2u at 1 uA each,
sinks the 5 uA of ibias.
L = 2u for matching.} -300 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MN2 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.38p ps=5.36u pd=2.76u}
C {lab_pin.sym} 180 -30 1 0 {name=l13 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 30 3 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l16 sig_type=std_logic lab=vbn}
T {MN2: 2 units of MN1, pulls 2 uA from MP1.
Its drain sits at vbp (0.75 V at typical) and
MN1's at 0.33 V, so it carries 2.33 uA, 16 % high.} 60 100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -200 0 0 {name=MP1 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=0.76p ps=9.36u pd=4.76u}
C {lab_pin.sym} 180 -230 1 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -170 3 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 180 -200 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 140 -200 0 0 {name=l20 sig_type=std_logic lab=vbp}
T {MP1: 2 units of 2u/1u at 1 uA each.
The op-amps copy vbp with the
same unit (w = 2u per uA, l = 1u).} 260 -240 0 0 0.3 0.3 {}
T {vcm divider, 0.32 vdd} 560 -340 0 0 0.45 0.45 {}
T {RT, RB: 25 identical rhigh units, w = 0.5u l = 14.72u (48 kOhm each),
17 above and 8 below vcm, so vcm = 8/25 vdd = 0.32 vdd.
1.2 MOhm draws 1 uA at 1.2 V. Thevenin resistance 261 kOhm.} 560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 620 0 0 0 {name=RT_1 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 620 -30 1 0 {name=l21 sig_type=std_logic lab=rtop_0}
C {lab_pin.sym} 620 30 3 0 {name=l22 sig_type=std_logic lab=rtop_1}
C {sg13g2_pr/rhigh.sym} 720 0 0 0 {name=RT_2 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 720 -30 1 0 {name=l23 sig_type=std_logic lab=rtop_1}
C {lab_pin.sym} 720 30 3 0 {name=l24 sig_type=std_logic lab=rtop_2}
C {sg13g2_pr/rhigh.sym} 820 0 0 0 {name=RT_3 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 820 -30 1 0 {name=l25 sig_type=std_logic lab=rtop_2}
C {lab_pin.sym} 820 30 3 0 {name=l26 sig_type=std_logic lab=rtop_3}
C {sg13g2_pr/rhigh.sym} 920 0 0 0 {name=RT_4 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 920 -30 1 0 {name=l27 sig_type=std_logic lab=rtop_3}
C {lab_pin.sym} 920 30 3 0 {name=l28 sig_type=std_logic lab=rtop_4}
C {sg13g2_pr/rhigh.sym} 1020 0 0 0 {name=RT_5 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1020 -30 1 0 {name=l29 sig_type=std_logic lab=rtop_4}
C {lab_pin.sym} 1020 30 3 0 {name=l30 sig_type=std_logic lab=rtop_5}
C {sg13g2_pr/rhigh.sym} 1120 0 0 0 {name=RT_6 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1120 -30 1 0 {name=l31 sig_type=std_logic lab=rtop_5}
C {lab_pin.sym} 1120 30 3 0 {name=l32 sig_type=std_logic lab=rtop_6}
C {sg13g2_pr/rhigh.sym} 1220 0 0 0 {name=RT_7 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1220 -30 1 0 {name=l33 sig_type=std_logic lab=rtop_6}
C {lab_pin.sym} 1220 30 3 0 {name=l34 sig_type=std_logic lab=rtop_7}
C {sg13g2_pr/rhigh.sym} 1320 0 0 0 {name=RT_8 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1320 -30 1 0 {name=l35 sig_type=std_logic lab=rtop_7}
C {lab_pin.sym} 1320 30 3 0 {name=l36 sig_type=std_logic lab=rtop_8}
C {sg13g2_pr/rhigh.sym} 1420 0 0 0 {name=RT_9 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1420 -30 1 0 {name=l37 sig_type=std_logic lab=rtop_8}
C {lab_pin.sym} 1420 30 3 0 {name=l38 sig_type=std_logic lab=rtop_9}
C {sg13g2_pr/rhigh.sym} 1520 0 0 0 {name=RT_10 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1520 -30 1 0 {name=l39 sig_type=std_logic lab=rtop_9}
C {lab_pin.sym} 1520 30 3 0 {name=l40 sig_type=std_logic lab=rtop_10}
C {sg13g2_pr/rhigh.sym} 1620 0 0 0 {name=RT_11 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1620 -30 1 0 {name=l41 sig_type=std_logic lab=rtop_10}
C {lab_pin.sym} 1620 30 3 0 {name=l42 sig_type=std_logic lab=rtop_11}
C {sg13g2_pr/rhigh.sym} 1720 0 0 0 {name=RT_12 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1720 -30 1 0 {name=l43 sig_type=std_logic lab=rtop_11}
C {lab_pin.sym} 1720 30 3 0 {name=l44 sig_type=std_logic lab=rtop_12}
C {sg13g2_pr/rhigh.sym} 1820 0 0 0 {name=RT_13 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1820 -30 1 0 {name=l45 sig_type=std_logic lab=rtop_12}
C {lab_pin.sym} 1820 30 3 0 {name=l46 sig_type=std_logic lab=rtop_13}
C {sg13g2_pr/rhigh.sym} 1920 0 0 0 {name=RT_14 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1920 -30 1 0 {name=l47 sig_type=std_logic lab=rtop_13}
C {lab_pin.sym} 1920 30 3 0 {name=l48 sig_type=std_logic lab=rtop_14}
C {sg13g2_pr/rhigh.sym} 2020 0 0 0 {name=RT_15 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 2020 -30 1 0 {name=l49 sig_type=std_logic lab=rtop_14}
C {lab_pin.sym} 2020 30 3 0 {name=l50 sig_type=std_logic lab=rtop_15}
C {sg13g2_pr/rhigh.sym} 2120 0 0 0 {name=RT_16 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 2120 -30 1 0 {name=l51 sig_type=std_logic lab=rtop_15}
C {lab_pin.sym} 2120 30 3 0 {name=l52 sig_type=std_logic lab=rtop_16}
C {sg13g2_pr/rhigh.sym} 2220 0 0 0 {name=RT_17 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 2220 -30 1 0 {name=l53 sig_type=std_logic lab=rtop_16}
C {lab_pin.sym} 2220 30 3 0 {name=l54 sig_type=std_logic lab=vcm}
C {sg13g2_pr/rhigh.sym} 620 260 0 0 {name=RB_1 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 620 230 1 0 {name=l55 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 290 3 0 {name=l56 sig_type=std_logic lab=rbot_1}
C {sg13g2_pr/rhigh.sym} 720 260 0 0 {name=RB_2 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 720 230 1 0 {name=l57 sig_type=std_logic lab=rbot_1}
C {lab_pin.sym} 720 290 3 0 {name=l58 sig_type=std_logic lab=rbot_2}
C {sg13g2_pr/rhigh.sym} 820 260 0 0 {name=RB_3 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 820 230 1 0 {name=l59 sig_type=std_logic lab=rbot_2}
C {lab_pin.sym} 820 290 3 0 {name=l60 sig_type=std_logic lab=rbot_3}
C {sg13g2_pr/rhigh.sym} 920 260 0 0 {name=RB_4 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 920 230 1 0 {name=l61 sig_type=std_logic lab=rbot_3}
C {lab_pin.sym} 920 290 3 0 {name=l62 sig_type=std_logic lab=rbot_4}
C {sg13g2_pr/rhigh.sym} 1020 260 0 0 {name=RB_5 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1020 230 1 0 {name=l63 sig_type=std_logic lab=rbot_4}
C {lab_pin.sym} 1020 290 3 0 {name=l64 sig_type=std_logic lab=rbot_5}
C {sg13g2_pr/rhigh.sym} 1120 260 0 0 {name=RB_6 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1120 230 1 0 {name=l65 sig_type=std_logic lab=rbot_5}
C {lab_pin.sym} 1120 290 3 0 {name=l66 sig_type=std_logic lab=rbot_6}
C {sg13g2_pr/rhigh.sym} 1220 260 0 0 {name=RB_7 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1220 230 1 0 {name=l67 sig_type=std_logic lab=rbot_6}
C {lab_pin.sym} 1220 290 3 0 {name=l68 sig_type=std_logic lab=rbot_7}
C {sg13g2_pr/rhigh.sym} 1320 260 0 0 {name=RB_8 w=0.5e-6 l=14.72e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=48k}
C {lab_pin.sym} 1320 230 1 0 {name=l69 sig_type=std_logic lab=rbot_7}
C {lab_pin.sym} 1320 290 3 0 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1620 260 0 0 {name=CVCM model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 230 1 0 {name=l71 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1620 290 3 0 {name=l72 sig_type=std_logic lab=vss}
T {CVCM: 31.6u square, 1.5 pF, against
coupling onto vcm (pole at 400 kHz
with 261 kOhm). Bottom plate on vss.} 1700 220 0 0 0.3 0.3 {}
T {Wire load estimates} -600 470 0 0 0.45 0.45 {}
C {capa.sym} -600 590 0 0 {name=CW1 m=1 value=10f}
C {lab_pin.sym} -600 560 1 0 {name=lw1a sig_type=std_logic lab=vbn}
C {lab_pin.sym} -600 620 3 0 {name=lw1b sig_type=std_logic lab=vss}
C {capa.sym} -480 590 0 0 {name=CW2 m=1 value=10f}
C {lab_pin.sym} -480 560 1 0 {name=lw2a sig_type=std_logic lab=vbp}
C {lab_pin.sym} -480 620 3 0 {name=lw2b sig_type=std_logic lab=vss}
C {capa.sym} -360 590 0 0 {name=CW3 m=1 value=10f}
C {lab_pin.sym} -360 560 1 0 {name=lw3a sig_type=std_logic lab=vcm}
C {lab_pin.sym} -360 620 3 0 {name=lw3b sig_type=std_logic lab=vss}
C {capa.sym} -240 590 0 0 {name=CW4 m=1 value=20f}
C {lab_pin.sym} -240 560 1 0 {name=lw4a sig_type=std_logic lab=ibias}
C {lab_pin.sym} -240 620 3 0 {name=lw4b sig_type=std_logic lab=vss}
T {Bias detector and init hold} -600 760 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 1200 0 0 {name=MS1 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -500 1170 1 0 {name=lh101 sig_type=std_logic lab=sense}
C {lab_pin.sym} -500 1230 3 0 {name=lh102 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 1200 0 1 {name=lh103 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 1200 0 0 {name=lh104 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 900 0 0 {name=MS4 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -500 870 1 0 {name=lh105 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 930 3 0 {name=lh106 sig_type=std_logic lab=up1}
C {lab_pin.sym} -500 900 0 1 {name=lh107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 900 0 0 {name=lh108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 1000 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -500 970 1 0 {name=lh109 sig_type=std_logic lab=up1}
C {lab_pin.sym} -500 1030 3 0 {name=lh110 sig_type=std_logic lab=up2}
C {lab_pin.sym} -500 1000 0 1 {name=lh111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 1000 0 0 {name=lh112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 1100 0 0 {name=MS2 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} -500 1070 1 0 {name=lh113 sig_type=std_logic lab=up2}
C {lab_pin.sym} -500 1130 3 0 {name=lh114 sig_type=std_logic lab=sense}
C {lab_pin.sym} -500 1100 0 1 {name=lh115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 1100 0 0 {name=lh116 sig_type=std_logic lab=vss}
T {MS1: one unit of MN1, 1 uA at 5 uA of ibias.
MS2 to MS4: 0.15u/10u in series, gates on vss,
0.15 to 0.22 uA over the corners, so sense
falls once ibias passes about 2 uA.} -600 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 900 0 0 {name=MA2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -100 870 1 0 {name=lh117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 930 3 0 {name=lh118 sig_type=std_logic lab=present}
C {lab_pin.sym} -100 900 0 1 {name=lh119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -140 900 0 0 {name=lh120 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 1000 0 0 {name=MA1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} -100 970 1 0 {name=lh121 sig_type=std_logic lab=present}
C {lab_pin.sym} -100 1030 3 0 {name=lh122 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 1000 0 1 {name=lh123 sig_type=std_logic lab=vss}
C {lab_pin.sym} -140 1000 0 0 {name=lh124 sig_type=std_logic lab=sense}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 900 0 0 {name=MB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 100 870 1 0 {name=lh125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 930 3 0 {name=lh126 sig_type=std_logic lab=absent}
C {lab_pin.sym} 100 900 0 1 {name=lh127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 900 0 0 {name=lh128 sig_type=std_logic lab=present}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 1000 0 0 {name=MB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 100 970 1 0 {name=lh129 sig_type=std_logic lab=absent}
C {lab_pin.sym} 100 1030 3 0 {name=lh130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 1000 0 1 {name=lh131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 60 1000 0 0 {name=lh132 sig_type=std_logic lab=present}
T {MA1, MA2: 1u long to limit the
crowbar current while sense moves slowly.
MB1, MB2: minimum inverter.} -200 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 900 0 0 {name=MDN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 360 870 1 0 {name=lh133 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 930 3 0 {name=lh134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 900 0 1 {name=lh135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=lh136 sig_type=std_logic lab=absent}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1100 0 0 {name=MUP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 360 1070 1 0 {name=lh137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1130 3 0 {name=lh138 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 360 1100 0 1 {name=lh139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1100 0 0 {name=lh140 sig_type=std_logic lab=present}
T {MDN: gives vbn and ibias a DC path with no bias.
Its 0.15u/10u takes about 1 uA from an arriving
bias, which sets the hysteresis.
MUP: holds vbp at vdd with no bias, so the
op-amps and CMFBs are off and no node floats.} 260 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 900 0 0 {name=MR2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 780 870 1 0 {name=lh201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 930 3 0 {name=lh202 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 780 900 0 1 {name=lh203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 900 0 0 {name=lh204 sig_type=std_logic lab=run}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1100 0 0 {name=MR1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 780 1070 1 0 {name=lh205 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 780 1130 3 0 {name=lh206 sig_type=std_logic lab=stack_1}
C {lab_pin.sym} 780 1100 0 1 {name=lh207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=lh208 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 960 1100 0 0 {name=CR model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1070 1 0 {name=lh209 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 960 1130 3 0 {name=lh210 sig_type=std_logic lab=vss}
T {MR2: holds ramp at vdd until run rises, which is
the later of the bias arriving and the release
of init_in and pd.
MR1, MR1B, MR1C: 0.15u/10u on vbn in series,
about 20 nA at 5 uA of ibias, discharge CR and CR2.
CR, CR2: 40u squares, 4.8 pF, so ready rises 160 us
(typical) to 215 us (slow) after the last release,
and a reference ramp of 200 us has ended by then.} 680 1180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 900 0 0 {name=MW2 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1260 870 1 0 {name=lh211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 930 3 0 {name=lh212 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1260 900 0 1 {name=lh213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=lh214 sig_type=std_logic lab=ramp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1000 0 0 {name=MW1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1260 970 1 0 {name=lh215 sig_type=std_logic lab=ready}
C {lab_pin.sym} 1260 1030 3 0 {name=lh216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 1000 0 1 {name=lh217 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 0 {name=lh218 sig_type=std_logic lab=ramp}
T {MW1, MW2: 1u long against the
crowbar current of the slow ramp.} 1160 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 900 0 0 {name=MO2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1580 870 1 0 {name=lh219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 930 3 0 {name=lh220 sig_type=std_logic lab=init_in_n}
C {lab_pin.sym} 1580 900 0 1 {name=lh221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 900 0 0 {name=lh222 sig_type=std_logic lab=init_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1000 0 0 {name=MO1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1580 970 1 0 {name=lh223 sig_type=std_logic lab=init_in_n}
C {lab_pin.sym} 1580 1030 3 0 {name=lh224 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 1000 0 1 {name=lh225 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1000 0 0 {name=lh226 sig_type=std_logic lab=init_in}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MO3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1820 870 1 0 {name=lh227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 930 3 0 {name=lh228 sig_type=std_logic lab=held}
C {lab_pin.sym} 1820 900 0 1 {name=lh229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 900 0 0 {name=lh230 sig_type=std_logic lab=init_in_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MO4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2020 870 1 0 {name=lh231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 930 3 0 {name=lh232 sig_type=std_logic lab=held}
C {lab_pin.sym} 2020 900 0 1 {name=lh233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=lh234 sig_type=std_logic lab=ready}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1100 0 0 {name=MO5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1920 1070 1 0 {name=lh235 sig_type=std_logic lab=held}
C {lab_pin.sym} 1920 1130 3 0 {name=lh236 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 1100 0 1 {name=lh237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1100 0 0 {name=lh238 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 900 0 0 {name=MO7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2300 870 1 0 {name=lh239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2300 930 3 0 {name=lh240 sig_type=std_logic lab=init_n}
C {lab_pin.sym} 2300 900 0 1 {name=lh241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 900 0 0 {name=lh242 sig_type=std_logic lab=held}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1000 0 0 {name=MO6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2300 970 1 0 {name=lh243 sig_type=std_logic lab=init_n}
C {lab_pin.sym} 2300 1030 3 0 {name=lh244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 1000 0 1 {name=lh245 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1000 0 0 {name=lh246 sig_type=std_logic lab=held}
C {sg13g2_pr/sg13_lv_pmos.sym} 2480 900 0 0 {name=MO9 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 2500 870 1 0 {name=lh247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 930 3 0 {name=lh248 sig_type=std_logic lab=init}
C {lab_pin.sym} 2500 900 0 1 {name=lh249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2460 900 0 0 {name=lh250 sig_type=std_logic lab=init_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2480 1000 0 0 {name=MO8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2500 970 1 0 {name=lh251 sig_type=std_logic lab=init}
C {lab_pin.sym} 2500 1030 3 0 {name=lh252 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2500 1000 0 1 {name=lh253 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2460 1000 0 0 {name=lh254 sig_type=std_logic lab=init_n}
T {MO3 to MO5: held is init_in or not ready. MO5 is a
0.3u/10u copy of vbn, about 0.1 uA, so no node of the
gate floats and it draws current only while init_in is high.
Every weak node (sense, ramp, held) rests at the level
that releases init when it is pulled towards vss, so the
DC solution of a biased filter is found with init low.
MO6 to MO9: drive init to both op-amps.} 1480 1180 0 0 0.3 0.3 {}
C {capa.sym} -120 590 0 0 {name=CW5 m=1 value=20f}
C {lab_pin.sym} -120 560 1 0 {name=lh179 sig_type=std_logic lab=init}
C {lab_pin.sym} -120 620 3 0 {name=lh180 sig_type=std_logic lab=vss}
C {capa.sym} 0 590 0 0 {name=CW6 m=1 value=5f}
C {lab_pin.sym} 0 560 1 0 {name=lw6a sig_type=std_logic lab=sense}
C {lab_pin.sym} 0 620 3 0 {name=lw6b sig_type=std_logic lab=vss}
C {capa.sym} 120 590 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 120 560 1 0 {name=lw7a sig_type=std_logic lab=present}
C {lab_pin.sym} 120 620 3 0 {name=lw7b sig_type=std_logic lab=vss}
C {capa.sym} 240 590 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 240 560 1 0 {name=lw8a sig_type=std_logic lab=absent}
C {lab_pin.sym} 240 620 3 0 {name=lw8b sig_type=std_logic lab=vss}
C {capa.sym} 360 590 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 360 560 1 0 {name=lw9a sig_type=std_logic lab=ready}
C {lab_pin.sym} 360 620 3 0 {name=lw9b sig_type=std_logic lab=vss}
C {capa.sym} 480 590 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 480 560 1 0 {name=lw10a sig_type=std_logic lab=held}
C {lab_pin.sym} 480 620 3 0 {name=lw10b sig_type=std_logic lab=vss}
C {capa.sym} 600 590 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 600 560 1 0 {name=lw11a sig_type=std_logic lab=init_n}
C {lab_pin.sym} 600 620 3 0 {name=lw11b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MR1B l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1420 1470 1 0 {name=lh301 sig_type=std_logic lab=stack_1}
C {lab_pin.sym} 1420 1530 3 0 {name=lh302 sig_type=std_logic lab=stack_2}
C {lab_pin.sym} 1420 1500 0 1 {name=lh303 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1500 0 0 {name=lh304 sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1600 0 0 {name=MR1C l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1420 1570 1 0 {name=lh305 sig_type=std_logic lab=stack_2}
C {lab_pin.sym} 1420 1630 3 0 {name=lh306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1600 0 1 {name=lh307 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1600 0 0 {name=lh308 sig_type=std_logic lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 1600 1560 0 0 {name=CR2 model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1530 1 0 {name=lh309 sig_type=std_logic lab=ramp}
C {lab_pin.sym} 1600 1590 3 0 {name=lh310 sig_type=std_logic lab=vss}
T {MR1B, MR1C, CR2: stretch the hold from
30 us to 160 us, which covers a reference
that soft-starts over 200 us.} 1480 1680 0 0 0.3 0.3 {}
T {Power-down and the timer start} -600 1460 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -520 1600 0 0 {name=MQ2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -500 1570 1 0 {name=lh311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -500 1630 3 0 {name=lh312 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -500 1600 0 1 {name=lh313 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -540 1600 0 0 {name=lh314 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 1700 0 0 {name=MQ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} -500 1670 1 0 {name=lh315 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} -500 1730 3 0 {name=lh316 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 1700 0 1 {name=lh317 sig_type=std_logic lab=vss}
C {lab_pin.sym} -540 1700 0 0 {name=lh318 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 1600 0 0 {name=MQ4 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} -300 1570 1 0 {name=lh319 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 1630 3 0 {name=lh320 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -300 1600 0 1 {name=lh321 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -340 1600 0 0 {name=lh322 sig_type=std_logic lab=pd_n}
C {sg13g2_pr/sg13_lv_nmos.sym} -320 1700 0 0 {name=MQ3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} -300 1670 1 0 {name=lh323 sig_type=std_logic lab=sleep}
C {lab_pin.sym} -300 1730 3 0 {name=lh324 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 1700 0 1 {name=lh325 sig_type=std_logic lab=vss}
C {lab_pin.sym} -340 1700 0 0 {name=lh326 sig_type=std_logic lab=pd_n}
T {MQ1 to MQ4: buffer pd onto sleep,
which also drives the four output
clamps of the filter.} -600 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -80 1700 0 0 {name=MPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} -60 1670 1 0 {name=lh327 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -60 1730 3 0 {name=lh328 sig_type=std_logic lab=vss}
C {lab_pin.sym} -60 1700 0 1 {name=lh329 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 1700 0 0 {name=lh330 sig_type=std_logic lab=sleep}
T {MPN: takes ibias to vss at the pin in
power-down. 1u/0.13u leaves the pin and
vbn at 3.5 mV with 5 uA at typical, so
every mirror is off with the reference
still on. At vbn instead, its edge stopped
the power-down transient at the slow corner.} -160 1780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 180 1600 0 0 {name=MVS l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 200 1570 1 0 {name=lh331 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 1630 3 0 {name=lh332 sig_type=std_logic lab=rtop_0}
C {lab_pin.sym} 200 1600 0 1 {name=lh333 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 1600 0 0 {name=lh334 sig_type=std_logic lab=sleep}
T {MVS: opens the vcm divider in
power-down. 4u/0.5u is about 2 kOhm on,
0.15 % of the divider, so vcm sits 0.6 mV
low. At 0.13u its leakage held vcm 10 mV
up in power-down at 125 C.} 120 1680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1560 0 0 {name=MG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 580 1530 1 0 {name=lh335 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1590 3 0 {name=lh336 sig_type=std_logic lab=run_1}
C {lab_pin.sym} 580 1560 0 1 {name=lh337 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1560 0 0 {name=lh338 sig_type=std_logic lab=absent}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1660 0 0 {name=MG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 580 1630 1 0 {name=lh339 sig_type=std_logic lab=run_1}
C {lab_pin.sym} 580 1690 3 0 {name=lh340 sig_type=std_logic lab=run_2}
C {lab_pin.sym} 580 1660 0 1 {name=lh341 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1660 0 0 {name=lh342 sig_type=std_logic lab=init_in}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1760 0 0 {name=MG3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 580 1730 1 0 {name=lh343 sig_type=std_logic lab=run_2}
C {lab_pin.sym} 580 1790 3 0 {name=lh344 sig_type=std_logic lab=run}
C {lab_pin.sym} 580 1760 0 1 {name=lh345 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 1760 0 0 {name=lh346 sig_type=std_logic lab=sleep}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1900 0 0 {name=MG4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 780 1870 1 0 {name=lh347 sig_type=std_logic lab=run}
C {lab_pin.sym} 780 1930 3 0 {name=lh348 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1900 0 1 {name=lh349 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1900 0 0 {name=lh350 sig_type=std_logic lab=absent}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1900 0 0 {name=MG5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 980 1870 1 0 {name=lh351 sig_type=std_logic lab=run}
C {lab_pin.sym} 980 1930 3 0 {name=lh352 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1900 0 1 {name=lh353 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1900 0 0 {name=lh354 sig_type=std_logic lab=init_in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 1900 0 0 {name=MG6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1180 1870 1 0 {name=lh355 sig_type=std_logic lab=run}
C {lab_pin.sym} 1180 1930 3 0 {name=lh356 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1900 0 1 {name=lh357 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 1900 0 0 {name=lh358 sig_type=std_logic lab=sleep}
T {MG1 to MG6: run is the NOR of absent,
init_in and sleep, so the timer starts from
the last of the three to release.} 760 1560 0 0 0.3 0.3 {}
C {capa.sym} 720 590 0 0 {name=CW12 m=1 value=5f}
C {lab_pin.sym} 720 560 1 0 {name=lh359 sig_type=std_logic lab=run}
C {lab_pin.sym} 720 620 3 0 {name=lh360 sig_type=std_logic lab=vss}
C {capa.sym} 840 590 0 0 {name=CW13 m=1 value=5f}
C {lab_pin.sym} 840 560 1 0 {name=lh361 sig_type=std_logic lab=pd_n}
C {lab_pin.sym} 840 620 3 0 {name=lh362 sig_type=std_logic lab=vss}
C {capa.sym} 960 590 0 0 {name=CW14 m=1 value=60f}
C {lab_pin.sym} 960 560 1 0 {name=lh363 sig_type=std_logic lab=sleep}
C {lab_pin.sym} 960 620 3 0 {name=lh364 sig_type=std_logic lab=vss}
