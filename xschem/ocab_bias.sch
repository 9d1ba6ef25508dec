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
C {opin.sym} 2340 -480 0 0 {name=p4 lab=vbn}
C {opin.sym} 2340 -440 0 0 {name=p5 lab=vbp}
C {opin.sym} 2340 -400 0 0 {name=p6 lab=vcm}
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
C {lab_pin.sym} 620 -30 1 0 {name=l21 sig_type=std_logic lab=vdd}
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
