v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocab_gain} -700 -600 0 0 0.6 0.6 {}
C {iopin.sym} -680 -480 0 1 {name=p1 lab=vdd}
C {iopin.sym} -680 -440 0 1 {name=p2 lab=vss}
C {iopin.sym} -680 -400 0 1 {name=p3 lab=finp}
C {iopin.sym} -680 -360 0 1 {name=p4 lab=finn}
C {iopin.sym} 1740 -480 0 0 {name=p5 lab=s1p}
C {iopin.sym} 1740 -440 0 0 {name=p6 lab=s1n}
C {ipin.sym} -660 -240 0 0 {name=p7 lab=gain0}
C {ipin.sym} -660 -200 0 0 {name=p8 lab=gain1}
T {RAP: 20 units, 8.84 MOhm, finp to arm_ap. As R1, so the first step doubles the input conductance.} -560 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 100 0 0 {name=RAP_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 70 1 0 {name=l1 sig_type=std_logic lab=finp}
C {lab_pin.sym} -500 130 3 0 {name=l2 sig_type=std_logic lab=rap_1}
C {sg13g2_pr/rhigh.sym} -400 100 0 0 {name=RAP_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 70 1 0 {name=l3 sig_type=std_logic lab=rap_1}
C {lab_pin.sym} -400 130 3 0 {name=l4 sig_type=std_logic lab=rap_2}
C {sg13g2_pr/rhigh.sym} -300 100 0 0 {name=RAP_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 70 1 0 {name=l5 sig_type=std_logic lab=rap_2}
C {lab_pin.sym} -300 130 3 0 {name=l6 sig_type=std_logic lab=rap_3}
C {sg13g2_pr/rhigh.sym} -200 100 0 0 {name=RAP_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 70 1 0 {name=l7 sig_type=std_logic lab=rap_3}
C {lab_pin.sym} -200 130 3 0 {name=l8 sig_type=std_logic lab=rap_4}
C {sg13g2_pr/rhigh.sym} -100 100 0 0 {name=RAP_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 70 1 0 {name=l9 sig_type=std_logic lab=rap_4}
C {lab_pin.sym} -100 130 3 0 {name=l10 sig_type=std_logic lab=rap_5}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=RAP_6 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 0 70 1 0 {name=l11 sig_type=std_logic lab=rap_5}
C {lab_pin.sym} 0 130 3 0 {name=l12 sig_type=std_logic lab=rap_6}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=RAP_7 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 100 70 1 0 {name=l13 sig_type=std_logic lab=rap_6}
C {lab_pin.sym} 100 130 3 0 {name=l14 sig_type=std_logic lab=rap_7}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=RAP_8 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 200 70 1 0 {name=l15 sig_type=std_logic lab=rap_7}
C {lab_pin.sym} 200 130 3 0 {name=l16 sig_type=std_logic lab=rap_8}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=RAP_9 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 300 70 1 0 {name=l17 sig_type=std_logic lab=rap_8}
C {lab_pin.sym} 300 130 3 0 {name=l18 sig_type=std_logic lab=rap_9}
C {sg13g2_pr/rhigh.sym} 400 100 0 0 {name=RAP_10 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 400 70 1 0 {name=l19 sig_type=std_logic lab=rap_9}
C {lab_pin.sym} 400 130 3 0 {name=l20 sig_type=std_logic lab=rap_10}
C {sg13g2_pr/rhigh.sym} 500 100 0 0 {name=RAP_11 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 500 70 1 0 {name=l21 sig_type=std_logic lab=rap_10}
C {lab_pin.sym} 500 130 3 0 {name=l22 sig_type=std_logic lab=rap_11}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=RAP_12 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 600 70 1 0 {name=l23 sig_type=std_logic lab=rap_11}
C {lab_pin.sym} 600 130 3 0 {name=l24 sig_type=std_logic lab=rap_12}
C {sg13g2_pr/rhigh.sym} 700 100 0 0 {name=RAP_13 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 700 70 1 0 {name=l25 sig_type=std_logic lab=rap_12}
C {lab_pin.sym} 700 130 3 0 {name=l26 sig_type=std_logic lab=rap_13}
C {sg13g2_pr/rhigh.sym} 800 100 0 0 {name=RAP_14 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 800 70 1 0 {name=l27 sig_type=std_logic lab=rap_13}
C {lab_pin.sym} 800 130 3 0 {name=l28 sig_type=std_logic lab=rap_14}
C {sg13g2_pr/rhigh.sym} 900 100 0 0 {name=RAP_15 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 900 70 1 0 {name=l29 sig_type=std_logic lab=rap_14}
C {lab_pin.sym} 900 130 3 0 {name=l30 sig_type=std_logic lab=rap_15}
C {sg13g2_pr/rhigh.sym} 1000 100 0 0 {name=RAP_16 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1000 70 1 0 {name=l31 sig_type=std_logic lab=rap_15}
C {lab_pin.sym} 1000 130 3 0 {name=l32 sig_type=std_logic lab=rap_16}
C {sg13g2_pr/rhigh.sym} 1100 100 0 0 {name=RAP_17 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1100 70 1 0 {name=l33 sig_type=std_logic lab=rap_16}
C {lab_pin.sym} 1100 130 3 0 {name=l34 sig_type=std_logic lab=rap_17}
C {sg13g2_pr/rhigh.sym} 1200 100 0 0 {name=RAP_18 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1200 70 1 0 {name=l35 sig_type=std_logic lab=rap_17}
C {lab_pin.sym} 1200 130 3 0 {name=l36 sig_type=std_logic lab=rap_18}
C {sg13g2_pr/rhigh.sym} 1300 100 0 0 {name=RAP_19 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1300 70 1 0 {name=l37 sig_type=std_logic lab=rap_18}
C {lab_pin.sym} 1300 130 3 0 {name=l38 sig_type=std_logic lab=rap_19}
C {sg13g2_pr/rhigh.sym} 1400 100 0 0 {name=RAP_20 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1400 70 1 0 {name=l39 sig_type=std_logic lab=rap_19}
C {lab_pin.sym} 1400 130 3 0 {name=l40 sig_type=std_logic lab=arm_ap}
T {RAN: 20 units as RAP, finn to arm_an} -560 240 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 400 0 0 {name=RAN_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 370 1 0 {name=l41 sig_type=std_logic lab=finn}
C {lab_pin.sym} -500 430 3 0 {name=l42 sig_type=std_logic lab=ran_1}
C {sg13g2_pr/rhigh.sym} -400 400 0 0 {name=RAN_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 370 1 0 {name=l43 sig_type=std_logic lab=ran_1}
C {lab_pin.sym} -400 430 3 0 {name=l44 sig_type=std_logic lab=ran_2}
C {sg13g2_pr/rhigh.sym} -300 400 0 0 {name=RAN_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 370 1 0 {name=l45 sig_type=std_logic lab=ran_2}
C {lab_pin.sym} -300 430 3 0 {name=l46 sig_type=std_logic lab=ran_3}
C {sg13g2_pr/rhigh.sym} -200 400 0 0 {name=RAN_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 370 1 0 {name=l47 sig_type=std_logic lab=ran_3}
C {lab_pin.sym} -200 430 3 0 {name=l48 sig_type=std_logic lab=ran_4}
C {sg13g2_pr/rhigh.sym} -100 400 0 0 {name=RAN_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 370 1 0 {name=l49 sig_type=std_logic lab=ran_4}
C {lab_pin.sym} -100 430 3 0 {name=l50 sig_type=std_logic lab=ran_5}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RAN_6 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 0 370 1 0 {name=l51 sig_type=std_logic lab=ran_5}
C {lab_pin.sym} 0 430 3 0 {name=l52 sig_type=std_logic lab=ran_6}
C {sg13g2_pr/rhigh.sym} 100 400 0 0 {name=RAN_7 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 100 370 1 0 {name=l53 sig_type=std_logic lab=ran_6}
C {lab_pin.sym} 100 430 3 0 {name=l54 sig_type=std_logic lab=ran_7}
C {sg13g2_pr/rhigh.sym} 200 400 0 0 {name=RAN_8 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 200 370 1 0 {name=l55 sig_type=std_logic lab=ran_7}
C {lab_pin.sym} 200 430 3 0 {name=l56 sig_type=std_logic lab=ran_8}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=RAN_9 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 300 370 1 0 {name=l57 sig_type=std_logic lab=ran_8}
C {lab_pin.sym} 300 430 3 0 {name=l58 sig_type=std_logic lab=ran_9}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=RAN_10 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 400 370 1 0 {name=l59 sig_type=std_logic lab=ran_9}
C {lab_pin.sym} 400 430 3 0 {name=l60 sig_type=std_logic lab=ran_10}
C {sg13g2_pr/rhigh.sym} 500 400 0 0 {name=RAN_11 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 500 370 1 0 {name=l61 sig_type=std_logic lab=ran_10}
C {lab_pin.sym} 500 430 3 0 {name=l62 sig_type=std_logic lab=ran_11}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=RAN_12 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 600 370 1 0 {name=l63 sig_type=std_logic lab=ran_11}
C {lab_pin.sym} 600 430 3 0 {name=l64 sig_type=std_logic lab=ran_12}
C {sg13g2_pr/rhigh.sym} 700 400 0 0 {name=RAN_13 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 700 370 1 0 {name=l65 sig_type=std_logic lab=ran_12}
C {lab_pin.sym} 700 430 3 0 {name=l66 sig_type=std_logic lab=ran_13}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=RAN_14 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 800 370 1 0 {name=l67 sig_type=std_logic lab=ran_13}
C {lab_pin.sym} 800 430 3 0 {name=l68 sig_type=std_logic lab=ran_14}
C {sg13g2_pr/rhigh.sym} 900 400 0 0 {name=RAN_15 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 900 370 1 0 {name=l69 sig_type=std_logic lab=ran_14}
C {lab_pin.sym} 900 430 3 0 {name=l70 sig_type=std_logic lab=ran_15}
C {sg13g2_pr/rhigh.sym} 1000 400 0 0 {name=RAN_16 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1000 370 1 0 {name=l71 sig_type=std_logic lab=ran_15}
C {lab_pin.sym} 1000 430 3 0 {name=l72 sig_type=std_logic lab=ran_16}
C {sg13g2_pr/rhigh.sym} 1100 400 0 0 {name=RAN_17 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1100 370 1 0 {name=l73 sig_type=std_logic lab=ran_16}
C {lab_pin.sym} 1100 430 3 0 {name=l74 sig_type=std_logic lab=ran_17}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=RAN_18 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1200 370 1 0 {name=l75 sig_type=std_logic lab=ran_17}
C {lab_pin.sym} 1200 430 3 0 {name=l76 sig_type=std_logic lab=ran_18}
C {sg13g2_pr/rhigh.sym} 1300 400 0 0 {name=RAN_19 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1300 370 1 0 {name=l77 sig_type=std_logic lab=ran_18}
C {lab_pin.sym} 1300 430 3 0 {name=l78 sig_type=std_logic lab=ran_19}
C {sg13g2_pr/rhigh.sym} 1400 400 0 0 {name=RAN_20 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1400 370 1 0 {name=l79 sig_type=std_logic lab=ran_19}
C {lab_pin.sym} 1400 430 3 0 {name=l80 sig_type=std_logic lab=arm_an}
T {RBP: 10 units, 4.42 MOhm, finp to arm_bp, twice R1's conductance} -560 540 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 700 0 0 {name=RBP_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 670 1 0 {name=l81 sig_type=std_logic lab=finp}
C {lab_pin.sym} -500 730 3 0 {name=l82 sig_type=std_logic lab=rbp_1}
C {sg13g2_pr/rhigh.sym} -400 700 0 0 {name=RBP_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 670 1 0 {name=l83 sig_type=std_logic lab=rbp_1}
C {lab_pin.sym} -400 730 3 0 {name=l84 sig_type=std_logic lab=rbp_2}
C {sg13g2_pr/rhigh.sym} -300 700 0 0 {name=RBP_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 670 1 0 {name=l85 sig_type=std_logic lab=rbp_2}
C {lab_pin.sym} -300 730 3 0 {name=l86 sig_type=std_logic lab=rbp_3}
C {sg13g2_pr/rhigh.sym} -200 700 0 0 {name=RBP_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 670 1 0 {name=l87 sig_type=std_logic lab=rbp_3}
C {lab_pin.sym} -200 730 3 0 {name=l88 sig_type=std_logic lab=rbp_4}
C {sg13g2_pr/rhigh.sym} -100 700 0 0 {name=RBP_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 670 1 0 {name=l89 sig_type=std_logic lab=rbp_4}
C {lab_pin.sym} -100 730 3 0 {name=l90 sig_type=std_logic lab=rbp_5}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=RBP_6 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 0 670 1 0 {name=l91 sig_type=std_logic lab=rbp_5}
C {lab_pin.sym} 0 730 3 0 {name=l92 sig_type=std_logic lab=rbp_6}
C {sg13g2_pr/rhigh.sym} 100 700 0 0 {name=RBP_7 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 100 670 1 0 {name=l93 sig_type=std_logic lab=rbp_6}
C {lab_pin.sym} 100 730 3 0 {name=l94 sig_type=std_logic lab=rbp_7}
C {sg13g2_pr/rhigh.sym} 200 700 0 0 {name=RBP_8 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 200 670 1 0 {name=l95 sig_type=std_logic lab=rbp_7}
C {lab_pin.sym} 200 730 3 0 {name=l96 sig_type=std_logic lab=rbp_8}
C {sg13g2_pr/rhigh.sym} 300 700 0 0 {name=RBP_9 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 300 670 1 0 {name=l97 sig_type=std_logic lab=rbp_8}
C {lab_pin.sym} 300 730 3 0 {name=l98 sig_type=std_logic lab=rbp_9}
C {sg13g2_pr/rhigh.sym} 400 700 0 0 {name=RBP_10 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 400 670 1 0 {name=l99 sig_type=std_logic lab=rbp_9}
C {lab_pin.sym} 400 730 3 0 {name=l100 sig_type=std_logic lab=arm_bp}
T {RBN: 10 units as RBP, finn to arm_bn} -560 840 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 1000 0 0 {name=RBN_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 970 1 0 {name=l101 sig_type=std_logic lab=finn}
C {lab_pin.sym} -500 1030 3 0 {name=l102 sig_type=std_logic lab=rbn_1}
C {sg13g2_pr/rhigh.sym} -400 1000 0 0 {name=RBN_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 970 1 0 {name=l103 sig_type=std_logic lab=rbn_1}
C {lab_pin.sym} -400 1030 3 0 {name=l104 sig_type=std_logic lab=rbn_2}
C {sg13g2_pr/rhigh.sym} -300 1000 0 0 {name=RBN_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 970 1 0 {name=l105 sig_type=std_logic lab=rbn_2}
C {lab_pin.sym} -300 1030 3 0 {name=l106 sig_type=std_logic lab=rbn_3}
C {sg13g2_pr/rhigh.sym} -200 1000 0 0 {name=RBN_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 970 1 0 {name=l107 sig_type=std_logic lab=rbn_3}
C {lab_pin.sym} -200 1030 3 0 {name=l108 sig_type=std_logic lab=rbn_4}
C {sg13g2_pr/rhigh.sym} -100 1000 0 0 {name=RBN_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 970 1 0 {name=l109 sig_type=std_logic lab=rbn_4}
C {lab_pin.sym} -100 1030 3 0 {name=l110 sig_type=std_logic lab=rbn_5}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=RBN_6 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 0 970 1 0 {name=l111 sig_type=std_logic lab=rbn_5}
C {lab_pin.sym} 0 1030 3 0 {name=l112 sig_type=std_logic lab=rbn_6}
C {sg13g2_pr/rhigh.sym} 100 1000 0 0 {name=RBN_7 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 100 970 1 0 {name=l113 sig_type=std_logic lab=rbn_6}
C {lab_pin.sym} 100 1030 3 0 {name=l114 sig_type=std_logic lab=rbn_7}
C {sg13g2_pr/rhigh.sym} 200 1000 0 0 {name=RBN_8 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 200 970 1 0 {name=l115 sig_type=std_logic lab=rbn_7}
C {lab_pin.sym} 200 1030 3 0 {name=l116 sig_type=std_logic lab=rbn_8}
C {sg13g2_pr/rhigh.sym} 300 1000 0 0 {name=RBN_9 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 300 970 1 0 {name=l117 sig_type=std_logic lab=rbn_8}
C {lab_pin.sym} 300 1030 3 0 {name=l118 sig_type=std_logic lab=rbn_9}
C {sg13g2_pr/rhigh.sym} 400 1000 0 0 {name=RBN_10 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 400 970 1 0 {name=l119 sig_type=std_logic lab=rbn_9}
C {lab_pin.sym} 400 1030 3 0 {name=l120 sig_type=std_logic lab=arm_bn}
T {RCP: 5 units, 2.21 MOhm, finp to arm_cp, four times R1's conductance} -560 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 1300 0 0 {name=RCP_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 1270 1 0 {name=l121 sig_type=std_logic lab=finp}
C {lab_pin.sym} -500 1330 3 0 {name=l122 sig_type=std_logic lab=rcp_1}
C {sg13g2_pr/rhigh.sym} -400 1300 0 0 {name=RCP_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 1270 1 0 {name=l123 sig_type=std_logic lab=rcp_1}
C {lab_pin.sym} -400 1330 3 0 {name=l124 sig_type=std_logic lab=rcp_2}
C {sg13g2_pr/rhigh.sym} -300 1300 0 0 {name=RCP_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 1270 1 0 {name=l125 sig_type=std_logic lab=rcp_2}
C {lab_pin.sym} -300 1330 3 0 {name=l126 sig_type=std_logic lab=rcp_3}
C {sg13g2_pr/rhigh.sym} -200 1300 0 0 {name=RCP_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 1270 1 0 {name=l127 sig_type=std_logic lab=rcp_3}
C {lab_pin.sym} -200 1330 3 0 {name=l128 sig_type=std_logic lab=rcp_4}
C {sg13g2_pr/rhigh.sym} -100 1300 0 0 {name=RCP_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 1270 1 0 {name=l129 sig_type=std_logic lab=rcp_4}
C {lab_pin.sym} -100 1330 3 0 {name=l130 sig_type=std_logic lab=arm_cp}
T {RCN: 5 units as RCP, finn to arm_cn} -560 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 1600 0 0 {name=RCN_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 1570 1 0 {name=l131 sig_type=std_logic lab=finn}
C {lab_pin.sym} -500 1630 3 0 {name=l132 sig_type=std_logic lab=rcn_1}
C {sg13g2_pr/rhigh.sym} -400 1600 0 0 {name=RCN_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 1570 1 0 {name=l133 sig_type=std_logic lab=rcn_1}
C {lab_pin.sym} -400 1630 3 0 {name=l134 sig_type=std_logic lab=rcn_2}
C {sg13g2_pr/rhigh.sym} -300 1600 0 0 {name=RCN_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 1570 1 0 {name=l135 sig_type=std_logic lab=rcn_2}
C {lab_pin.sym} -300 1630 3 0 {name=l136 sig_type=std_logic lab=rcn_3}
C {sg13g2_pr/rhigh.sym} -200 1600 0 0 {name=RCN_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 1570 1 0 {name=l137 sig_type=std_logic lab=rcn_3}
C {lab_pin.sym} -200 1630 3 0 {name=l138 sig_type=std_logic lab=rcn_4}
C {sg13g2_pr/rhigh.sym} -100 1600 0 0 {name=RCN_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 1570 1 0 {name=l139 sig_type=std_logic lab=rcn_4}
C {lab_pin.sym} -100 1630 3 0 {name=l140 sig_type=std_logic lab=arm_cn}
T {Branch switches at the summing nodes} 1940 -340 0 0 0.45 0.45 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MSAPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -130 1 0 {name=l141 sig_type=std_logic lab=arm_ap}
C {lab_pin.sym} 2020 -70 3 0 {name=l142 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2020 -100 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 -100 0 0 {name=l144 sig_type=std_logic lab=ena}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MSAPP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 -130 1 0 {name=l145 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2220 -70 3 0 {name=l146 sig_type=std_logic lab=arm_ap}
C {lab_pin.sym} 2220 -100 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -100 0 0 {name=l148 sig_type=std_logic lab=ena_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 20 0 0 {name=MSANN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 -10 1 0 {name=l149 sig_type=std_logic lab=arm_an}
C {lab_pin.sym} 2020 50 3 0 {name=l150 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2020 20 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 20 0 0 {name=l152 sig_type=std_logic lab=ena}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 20 0 0 {name=MSANP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 -10 1 0 {name=l153 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2220 50 3 0 {name=l154 sig_type=std_logic lab=arm_an}
C {lab_pin.sym} 2220 20 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 20 0 0 {name=l156 sig_type=std_logic lab=ena_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 140 0 0 {name=MSBPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 110 1 0 {name=l157 sig_type=std_logic lab=arm_bp}
C {lab_pin.sym} 2020 170 3 0 {name=l158 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2020 140 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 140 0 0 {name=l160 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 140 0 0 {name=MSBPP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 110 1 0 {name=l161 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2220 170 3 0 {name=l162 sig_type=std_logic lab=arm_bp}
C {lab_pin.sym} 2220 140 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 140 0 0 {name=l164 sig_type=std_logic lab=enb_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 260 0 0 {name=MSBNN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 230 1 0 {name=l165 sig_type=std_logic lab=arm_bn}
C {lab_pin.sym} 2020 290 3 0 {name=l166 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2020 260 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 260 0 0 {name=l168 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 260 0 0 {name=MSBNP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 230 1 0 {name=l169 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2220 290 3 0 {name=l170 sig_type=std_logic lab=arm_bn}
C {lab_pin.sym} 2220 260 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 260 0 0 {name=l172 sig_type=std_logic lab=enb_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 380 0 0 {name=MSCPN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 350 1 0 {name=l173 sig_type=std_logic lab=arm_cp}
C {lab_pin.sym} 2020 410 3 0 {name=l174 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2020 380 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 380 0 0 {name=l176 sig_type=std_logic lab=enc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 380 0 0 {name=MSCPP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 350 1 0 {name=l177 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2220 410 3 0 {name=l178 sig_type=std_logic lab=arm_cp}
C {lab_pin.sym} 2220 380 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 380 0 0 {name=l180 sig_type=std_logic lab=enc_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=MSCNN l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 470 1 0 {name=l181 sig_type=std_logic lab=arm_cn}
C {lab_pin.sym} 2020 530 3 0 {name=l182 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2020 500 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 500 0 0 {name=l184 sig_type=std_logic lab=enc}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MSCNP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2220 470 1 0 {name=l185 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2220 530 3 0 {name=l186 sig_type=std_logic lab=arm_cn}
C {lab_pin.sym} 2220 500 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 500 0 0 {name=l188 sig_type=std_logic lab=enc_n}
T {MS..N, MS..P: one transmission gate per branch, 1u/0.2u and 2u/0.2u.
The gate sits at the summing node, near vcm, so an on switch carries only
the branch's signal current. About 3 kOhm at typical and 11 kOhm at the
slow corner, 0.5 % of branch C's 2.21 MOhm. Off, the branch end follows its
input through the string, so it keeps a DC path. 0.2u long against the
leakage of 125 C.} 2320 -120 0 0 0.3 0.3 {}
T {Step decoder} 1940 520 0 0 0.45 0.45 {}
T {Codes 0 to 3 switch in branch A, then A and B, then A, B and C,
so the input conductance is 1, 2, 4 and 8 times R1's.
ena = gain0 or gain1, enb = gain1, enc = gain0 and gain1.
Minimum gates, NMOS 0.5u/0.13u, PMOS 1u/0.13u.} 2620 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 700 0 0 {name=MI0P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 670 1 0 {name=l189 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 730 3 0 {name=l190 sig_type=std_logic lab=gain0_n}
C {lab_pin.sym} 2020 700 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 700 0 0 {name=l192 sig_type=std_logic lab=gain0}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 700 0 0 {name=MI0N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2220 670 1 0 {name=l193 sig_type=std_logic lab=gain0_n}
C {lab_pin.sym} 2220 730 3 0 {name=l194 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 700 0 1 {name=l195 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 700 0 0 {name=l196 sig_type=std_logic lab=gain0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=MI1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 670 1 0 {name=l197 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 730 3 0 {name=l198 sig_type=std_logic lab=gain1_n}
C {lab_pin.sym} 2420 700 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 700 0 0 {name=l200 sig_type=std_logic lab=gain1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 700 0 0 {name=MI1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2620 670 1 0 {name=l201 sig_type=std_logic lab=gain1_n}
C {lab_pin.sym} 2620 730 3 0 {name=l202 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 700 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 700 0 0 {name=l204 sig_type=std_logic lab=gain1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MA1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 670 1 0 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 730 3 0 {name=l206 sig_type=std_logic lab=ena}
C {lab_pin.sym} 2820 700 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 700 0 0 {name=l208 sig_type=std_logic lab=gain0_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 700 0 0 {name=MA2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3020 670 1 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 730 3 0 {name=l210 sig_type=std_logic lab=ena}
C {lab_pin.sym} 3020 700 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 700 0 0 {name=l212 sig_type=std_logic lab=gain1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 840 0 0 {name=MA1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2020 810 1 0 {name=l213 sig_type=std_logic lab=ena}
C {lab_pin.sym} 2020 870 3 0 {name=l214 sig_type=std_logic lab=na}
C {lab_pin.sym} 2020 840 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 840 0 0 {name=l216 sig_type=std_logic lab=gain0_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 840 0 0 {name=MA2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2220 810 1 0 {name=l217 sig_type=std_logic lab=na}
C {lab_pin.sym} 2220 870 3 0 {name=l218 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 840 0 1 {name=l219 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 840 0 0 {name=l220 sig_type=std_logic lab=gain1_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 840 0 0 {name=MA3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 810 1 0 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 870 3 0 {name=l222 sig_type=std_logic lab=ena_n}
C {lab_pin.sym} 2420 840 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 840 0 0 {name=l224 sig_type=std_logic lab=ena}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 840 0 0 {name=MA3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2620 810 1 0 {name=l225 sig_type=std_logic lab=ena_n}
C {lab_pin.sym} 2620 870 3 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 840 0 1 {name=l227 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 840 0 0 {name=l228 sig_type=std_logic lab=ena}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 840 0 0 {name=MB1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2820 810 1 0 {name=l229 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 870 3 0 {name=l230 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2820 840 0 1 {name=l231 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2780 840 0 0 {name=l232 sig_type=std_logic lab=gain1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 840 0 0 {name=MB1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 810 1 0 {name=l233 sig_type=std_logic lab=enb}
C {lab_pin.sym} 3020 870 3 0 {name=l234 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 840 0 1 {name=l235 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 840 0 0 {name=l236 sig_type=std_logic lab=gain1_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 980 0 0 {name=MB2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 950 1 0 {name=l237 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1010 3 0 {name=l238 sig_type=std_logic lab=enb_n}
C {lab_pin.sym} 2020 980 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 980 0 0 {name=l240 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 980 0 0 {name=MB2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2220 950 1 0 {name=l241 sig_type=std_logic lab=enb_n}
C {lab_pin.sym} 2220 1010 3 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 980 0 1 {name=l243 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 980 0 0 {name=l244 sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 980 0 0 {name=MC1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2420 950 1 0 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1010 3 0 {name=l246 sig_type=std_logic lab=enc_n}
C {lab_pin.sym} 2420 980 0 1 {name=l247 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 980 0 0 {name=l248 sig_type=std_logic lab=gain0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 980 0 0 {name=MC2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 950 1 0 {name=l249 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 1010 3 0 {name=l250 sig_type=std_logic lab=enc_n}
C {lab_pin.sym} 2620 980 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 980 0 0 {name=l252 sig_type=std_logic lab=gain1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 980 0 0 {name=MC1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2820 950 1 0 {name=l253 sig_type=std_logic lab=enc_n}
C {lab_pin.sym} 2820 1010 3 0 {name=l254 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2820 980 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2780 980 0 0 {name=l256 sig_type=std_logic lab=gain0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 980 0 0 {name=MC2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 950 1 0 {name=l257 sig_type=std_logic lab=nc}
C {lab_pin.sym} 3020 1010 3 0 {name=l258 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 980 0 1 {name=l259 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 980 0 0 {name=l260 sig_type=std_logic lab=gain1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1120 0 0 {name=MC3P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 1090 1 0 {name=l261 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1150 3 0 {name=l262 sig_type=std_logic lab=enc}
C {lab_pin.sym} 2020 1120 0 1 {name=l263 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 1120 0 0 {name=l264 sig_type=std_logic lab=enc_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 1120 0 0 {name=MC3N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2220 1090 1 0 {name=l265 sig_type=std_logic lab=enc}
C {lab_pin.sym} 2220 1150 3 0 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 1120 0 1 {name=l267 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 1120 0 0 {name=l268 sig_type=std_logic lab=enc_n}
T {Wire load estimates} 1940 1320 0 0 0.45 0.45 {}
C {capa.sym} 2000 1500 0 0 {name=CW1 m=1 value=3f}
C {lab_pin.sym} 2000 1470 1 0 {name=l269 sig_type=std_logic lab=arm_ap}
C {lab_pin.sym} 2000 1530 3 0 {name=l270 sig_type=std_logic lab=vss}
C {capa.sym} 2120 1500 0 0 {name=CW2 m=1 value=3f}
C {lab_pin.sym} 2120 1470 1 0 {name=l271 sig_type=std_logic lab=arm_an}
C {lab_pin.sym} 2120 1530 3 0 {name=l272 sig_type=std_logic lab=vss}
C {capa.sym} 2240 1500 0 0 {name=CW3 m=1 value=3f}
C {lab_pin.sym} 2240 1470 1 0 {name=l273 sig_type=std_logic lab=arm_bp}
C {lab_pin.sym} 2240 1530 3 0 {name=l274 sig_type=std_logic lab=vss}
C {capa.sym} 2360 1500 0 0 {name=CW4 m=1 value=3f}
C {lab_pin.sym} 2360 1470 1 0 {name=l275 sig_type=std_logic lab=arm_bn}
C {lab_pin.sym} 2360 1530 3 0 {name=l276 sig_type=std_logic lab=vss}
C {capa.sym} 2480 1500 0 0 {name=CW5 m=1 value=3f}
C {lab_pin.sym} 2480 1470 1 0 {name=l277 sig_type=std_logic lab=arm_cp}
C {lab_pin.sym} 2480 1530 3 0 {name=l278 sig_type=std_logic lab=vss}
C {capa.sym} 2600 1500 0 0 {name=CW6 m=1 value=3f}
C {lab_pin.sym} 2600 1470 1 0 {name=l279 sig_type=std_logic lab=arm_cn}
C {lab_pin.sym} 2600 1530 3 0 {name=l280 sig_type=std_logic lab=vss}
C {capa.sym} 2720 1500 0 0 {name=CW7 m=1 value=5f}
C {lab_pin.sym} 2720 1470 1 0 {name=l281 sig_type=std_logic lab=ena}
C {lab_pin.sym} 2720 1530 3 0 {name=l282 sig_type=std_logic lab=vss}
C {capa.sym} 2840 1500 0 0 {name=CW8 m=1 value=5f}
C {lab_pin.sym} 2840 1470 1 0 {name=l283 sig_type=std_logic lab=ena_n}
C {lab_pin.sym} 2840 1530 3 0 {name=l284 sig_type=std_logic lab=vss}
C {capa.sym} 2000 1640 0 0 {name=CW9 m=1 value=5f}
C {lab_pin.sym} 2000 1610 1 0 {name=l285 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2000 1670 3 0 {name=l286 sig_type=std_logic lab=vss}
C {capa.sym} 2120 1640 0 0 {name=CW10 m=1 value=5f}
C {lab_pin.sym} 2120 1610 1 0 {name=l287 sig_type=std_logic lab=enb_n}
C {lab_pin.sym} 2120 1670 3 0 {name=l288 sig_type=std_logic lab=vss}
C {capa.sym} 2240 1640 0 0 {name=CW11 m=1 value=5f}
C {lab_pin.sym} 2240 1610 1 0 {name=l289 sig_type=std_logic lab=enc}
C {lab_pin.sym} 2240 1670 3 0 {name=l290 sig_type=std_logic lab=vss}
C {capa.sym} 2360 1640 0 0 {name=CW12 m=1 value=5f}
C {lab_pin.sym} 2360 1610 1 0 {name=l291 sig_type=std_logic lab=enc_n}
C {lab_pin.sym} 2360 1670 3 0 {name=l292 sig_type=std_logic lab=vss}
C {capa.sym} 2480 1640 0 0 {name=CW13 m=1 value=10f}
C {lab_pin.sym} 2480 1610 1 0 {name=l293 sig_type=std_logic lab=s1p}
C {lab_pin.sym} 2480 1670 3 0 {name=l294 sig_type=std_logic lab=vss}
C {capa.sym} 2600 1640 0 0 {name=CW14 m=1 value=10f}
C {lab_pin.sym} 2600 1610 1 0 {name=l295 sig_type=std_logic lab=s1n}
C {lab_pin.sym} 2600 1670 3 0 {name=l296 sig_type=std_logic lab=vss}
C {capa.sym} 2720 1640 0 0 {name=CW15 m=1 value=10f}
C {lab_pin.sym} 2720 1610 1 0 {name=l297 sig_type=std_logic lab=finp}
C {lab_pin.sym} 2720 1670 3 0 {name=l298 sig_type=std_logic lab=vss}
C {capa.sym} 2840 1640 0 0 {name=CW16 m=1 value=10f}
C {lab_pin.sym} 2840 1610 1 0 {name=l299 sig_type=std_logic lab=finn}
C {lab_pin.sym} 2840 1670 3 0 {name=l300 sig_type=std_logic lab=vss}
T {CW13 to CW16: the run from the resistor array to this cell.} 3000 1400 0 0 0.3 0.3 {}
