v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocab_resistors} -700 -600 0 0 0.6 0.6 {}
C {iopin.sym} -680 -480 0 1 {name=p1 lab=finp}
C {iopin.sym} -680 -440 0 1 {name=p2 lab=finn}
C {iopin.sym} 1740 -480 0 0 {name=p3 lab=s1p}
C {iopin.sym} 1740 -440 0 0 {name=p4 lab=s1n}
C {iopin.sym} 1740 -400 0 0 {name=p5 lab=s2p}
C {iopin.sym} 1740 -360 0 0 {name=p6 lab=s2n}
C {iopin.sym} -680 -400 0 1 {name=p7 lab=bpp}
C {iopin.sym} -680 -360 0 1 {name=p8 lab=bpn}
C {iopin.sym} -680 -320 0 1 {name=p9 lab=lpp}
C {iopin.sym} -680 -280 0 1 {name=p10 lab=lpn}
C {iopin.sym} 1740 -320 0 0 {name=p11 lab=vss}
T {Unit: rhigh w = 0.5u l = 136.4u, 442 kOhm (R/2) at res_typ and 27 C.
w = 0.5u, the kit minimum, puts the 86 units in about 0.012 mm2 of the
0.02 mm2 budget (1.0u would need 0.04 mm2). A unit covers 68 um2, so its
random error is near 0.6 % and averages down along each string.
Suffix P marks the half that feeds s1n and s2n, N the half into s1p and s2p.} -560 -200 0 0 0.3 0.3 {}
T {R1P: 20 units, 8.84 MOhm, finp to s1n} -560 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 100 0 0 {name=R1P_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 70 1 0 {name=l12 sig_type=std_logic lab=finp}
C {lab_pin.sym} -500 130 3 0 {name=l13 sig_type=std_logic lab=r1p_1}
C {sg13g2_pr/rhigh.sym} -400 100 0 0 {name=R1P_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 70 1 0 {name=l14 sig_type=std_logic lab=r1p_1}
C {lab_pin.sym} -400 130 3 0 {name=l15 sig_type=std_logic lab=r1p_2}
C {sg13g2_pr/rhigh.sym} -300 100 0 0 {name=R1P_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 70 1 0 {name=l16 sig_type=std_logic lab=r1p_2}
C {lab_pin.sym} -300 130 3 0 {name=l17 sig_type=std_logic lab=r1p_3}
C {sg13g2_pr/rhigh.sym} -200 100 0 0 {name=R1P_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 70 1 0 {name=l18 sig_type=std_logic lab=r1p_3}
C {lab_pin.sym} -200 130 3 0 {name=l19 sig_type=std_logic lab=r1p_4}
C {sg13g2_pr/rhigh.sym} -100 100 0 0 {name=R1P_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 70 1 0 {name=l20 sig_type=std_logic lab=r1p_4}
C {lab_pin.sym} -100 130 3 0 {name=l21 sig_type=std_logic lab=r1p_5}
C {sg13g2_pr/rhigh.sym} 0 100 0 0 {name=R1P_6 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 0 70 1 0 {name=l22 sig_type=std_logic lab=r1p_5}
C {lab_pin.sym} 0 130 3 0 {name=l23 sig_type=std_logic lab=r1p_6}
C {sg13g2_pr/rhigh.sym} 100 100 0 0 {name=R1P_7 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 100 70 1 0 {name=l24 sig_type=std_logic lab=r1p_6}
C {lab_pin.sym} 100 130 3 0 {name=l25 sig_type=std_logic lab=r1p_7}
C {sg13g2_pr/rhigh.sym} 200 100 0 0 {name=R1P_8 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 200 70 1 0 {name=l26 sig_type=std_logic lab=r1p_7}
C {lab_pin.sym} 200 130 3 0 {name=l27 sig_type=std_logic lab=r1p_8}
C {sg13g2_pr/rhigh.sym} 300 100 0 0 {name=R1P_9 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 300 70 1 0 {name=l28 sig_type=std_logic lab=r1p_8}
C {lab_pin.sym} 300 130 3 0 {name=l29 sig_type=std_logic lab=r1p_9}
C {sg13g2_pr/rhigh.sym} 400 100 0 0 {name=R1P_10 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 400 70 1 0 {name=l30 sig_type=std_logic lab=r1p_9}
C {lab_pin.sym} 400 130 3 0 {name=l31 sig_type=std_logic lab=r1p_10}
C {sg13g2_pr/rhigh.sym} 500 100 0 0 {name=R1P_11 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 500 70 1 0 {name=l32 sig_type=std_logic lab=r1p_10}
C {lab_pin.sym} 500 130 3 0 {name=l33 sig_type=std_logic lab=r1p_11}
C {sg13g2_pr/rhigh.sym} 600 100 0 0 {name=R1P_12 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 600 70 1 0 {name=l34 sig_type=std_logic lab=r1p_11}
C {lab_pin.sym} 600 130 3 0 {name=l35 sig_type=std_logic lab=r1p_12}
C {sg13g2_pr/rhigh.sym} 700 100 0 0 {name=R1P_13 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 700 70 1 0 {name=l36 sig_type=std_logic lab=r1p_12}
C {lab_pin.sym} 700 130 3 0 {name=l37 sig_type=std_logic lab=r1p_13}
C {sg13g2_pr/rhigh.sym} 800 100 0 0 {name=R1P_14 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 800 70 1 0 {name=l38 sig_type=std_logic lab=r1p_13}
C {lab_pin.sym} 800 130 3 0 {name=l39 sig_type=std_logic lab=r1p_14}
C {sg13g2_pr/rhigh.sym} 900 100 0 0 {name=R1P_15 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 900 70 1 0 {name=l40 sig_type=std_logic lab=r1p_14}
C {lab_pin.sym} 900 130 3 0 {name=l41 sig_type=std_logic lab=r1p_15}
C {sg13g2_pr/rhigh.sym} 1000 100 0 0 {name=R1P_16 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1000 70 1 0 {name=l42 sig_type=std_logic lab=r1p_15}
C {lab_pin.sym} 1000 130 3 0 {name=l43 sig_type=std_logic lab=r1p_16}
C {sg13g2_pr/rhigh.sym} 1100 100 0 0 {name=R1P_17 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1100 70 1 0 {name=l44 sig_type=std_logic lab=r1p_16}
C {lab_pin.sym} 1100 130 3 0 {name=l45 sig_type=std_logic lab=r1p_17}
C {sg13g2_pr/rhigh.sym} 1200 100 0 0 {name=R1P_18 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1200 70 1 0 {name=l46 sig_type=std_logic lab=r1p_17}
C {lab_pin.sym} 1200 130 3 0 {name=l47 sig_type=std_logic lab=r1p_18}
C {sg13g2_pr/rhigh.sym} 1300 100 0 0 {name=R1P_19 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1300 70 1 0 {name=l48 sig_type=std_logic lab=r1p_18}
C {lab_pin.sym} 1300 130 3 0 {name=l49 sig_type=std_logic lab=r1p_19}
C {sg13g2_pr/rhigh.sym} 1400 100 0 0 {name=R1P_20 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1400 70 1 0 {name=l50 sig_type=std_logic lab=r1p_19}
C {lab_pin.sym} 1400 130 3 0 {name=l51 sig_type=std_logic lab=s1n}
T {R1N: 20 units, 8.84 MOhm, finn to s1p} -560 240 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 400 0 0 {name=R1N_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 370 1 0 {name=l52 sig_type=std_logic lab=finn}
C {lab_pin.sym} -500 430 3 0 {name=l53 sig_type=std_logic lab=r1n_1}
C {sg13g2_pr/rhigh.sym} -400 400 0 0 {name=R1N_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 370 1 0 {name=l54 sig_type=std_logic lab=r1n_1}
C {lab_pin.sym} -400 430 3 0 {name=l55 sig_type=std_logic lab=r1n_2}
C {sg13g2_pr/rhigh.sym} -300 400 0 0 {name=R1N_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 370 1 0 {name=l56 sig_type=std_logic lab=r1n_2}
C {lab_pin.sym} -300 430 3 0 {name=l57 sig_type=std_logic lab=r1n_3}
C {sg13g2_pr/rhigh.sym} -200 400 0 0 {name=R1N_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 370 1 0 {name=l58 sig_type=std_logic lab=r1n_3}
C {lab_pin.sym} -200 430 3 0 {name=l59 sig_type=std_logic lab=r1n_4}
C {sg13g2_pr/rhigh.sym} -100 400 0 0 {name=R1N_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 370 1 0 {name=l60 sig_type=std_logic lab=r1n_4}
C {lab_pin.sym} -100 430 3 0 {name=l61 sig_type=std_logic lab=r1n_5}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=R1N_6 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 0 370 1 0 {name=l62 sig_type=std_logic lab=r1n_5}
C {lab_pin.sym} 0 430 3 0 {name=l63 sig_type=std_logic lab=r1n_6}
C {sg13g2_pr/rhigh.sym} 100 400 0 0 {name=R1N_7 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 100 370 1 0 {name=l64 sig_type=std_logic lab=r1n_6}
C {lab_pin.sym} 100 430 3 0 {name=l65 sig_type=std_logic lab=r1n_7}
C {sg13g2_pr/rhigh.sym} 200 400 0 0 {name=R1N_8 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 200 370 1 0 {name=l66 sig_type=std_logic lab=r1n_7}
C {lab_pin.sym} 200 430 3 0 {name=l67 sig_type=std_logic lab=r1n_8}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=R1N_9 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 300 370 1 0 {name=l68 sig_type=std_logic lab=r1n_8}
C {lab_pin.sym} 300 430 3 0 {name=l69 sig_type=std_logic lab=r1n_9}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=R1N_10 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 400 370 1 0 {name=l70 sig_type=std_logic lab=r1n_9}
C {lab_pin.sym} 400 430 3 0 {name=l71 sig_type=std_logic lab=r1n_10}
C {sg13g2_pr/rhigh.sym} 500 400 0 0 {name=R1N_11 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 500 370 1 0 {name=l72 sig_type=std_logic lab=r1n_10}
C {lab_pin.sym} 500 430 3 0 {name=l73 sig_type=std_logic lab=r1n_11}
C {sg13g2_pr/rhigh.sym} 600 400 0 0 {name=R1N_12 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 600 370 1 0 {name=l74 sig_type=std_logic lab=r1n_11}
C {lab_pin.sym} 600 430 3 0 {name=l75 sig_type=std_logic lab=r1n_12}
C {sg13g2_pr/rhigh.sym} 700 400 0 0 {name=R1N_13 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 700 370 1 0 {name=l76 sig_type=std_logic lab=r1n_12}
C {lab_pin.sym} 700 430 3 0 {name=l77 sig_type=std_logic lab=r1n_13}
C {sg13g2_pr/rhigh.sym} 800 400 0 0 {name=R1N_14 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 800 370 1 0 {name=l78 sig_type=std_logic lab=r1n_13}
C {lab_pin.sym} 800 430 3 0 {name=l79 sig_type=std_logic lab=r1n_14}
C {sg13g2_pr/rhigh.sym} 900 400 0 0 {name=R1N_15 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 900 370 1 0 {name=l80 sig_type=std_logic lab=r1n_14}
C {lab_pin.sym} 900 430 3 0 {name=l81 sig_type=std_logic lab=r1n_15}
C {sg13g2_pr/rhigh.sym} 1000 400 0 0 {name=R1N_16 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1000 370 1 0 {name=l82 sig_type=std_logic lab=r1n_15}
C {lab_pin.sym} 1000 430 3 0 {name=l83 sig_type=std_logic lab=r1n_16}
C {sg13g2_pr/rhigh.sym} 1100 400 0 0 {name=R1N_17 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1100 370 1 0 {name=l84 sig_type=std_logic lab=r1n_16}
C {lab_pin.sym} 1100 430 3 0 {name=l85 sig_type=std_logic lab=r1n_17}
C {sg13g2_pr/rhigh.sym} 1200 400 0 0 {name=R1N_18 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1200 370 1 0 {name=l86 sig_type=std_logic lab=r1n_17}
C {lab_pin.sym} 1200 430 3 0 {name=l87 sig_type=std_logic lab=r1n_18}
C {sg13g2_pr/rhigh.sym} 1300 400 0 0 {name=R1N_19 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1300 370 1 0 {name=l88 sig_type=std_logic lab=r1n_18}
C {lab_pin.sym} 1300 430 3 0 {name=l89 sig_type=std_logic lab=r1n_19}
C {sg13g2_pr/rhigh.sym} 1400 400 0 0 {name=R1N_20 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1400 370 1 0 {name=l90 sig_type=std_logic lab=r1n_19}
C {lab_pin.sym} 1400 430 3 0 {name=l91 sig_type=std_logic lab=s1p}
T {R2P: 19 units, 8.40 MOhm, bpp to s1n. R2 is set 5 % low on purpose, because
the op-amps' phase lag raises Q by about 2 Q f0 / GBW (5 % at 5 MHz).} -560 540 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 700 0 0 {name=R2P_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 670 1 0 {name=l92 sig_type=std_logic lab=bpp}
C {lab_pin.sym} -500 730 3 0 {name=l93 sig_type=std_logic lab=r2p_1}
C {sg13g2_pr/rhigh.sym} -400 700 0 0 {name=R2P_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 670 1 0 {name=l94 sig_type=std_logic lab=r2p_1}
C {lab_pin.sym} -400 730 3 0 {name=l95 sig_type=std_logic lab=r2p_2}
C {sg13g2_pr/rhigh.sym} -300 700 0 0 {name=R2P_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 670 1 0 {name=l96 sig_type=std_logic lab=r2p_2}
C {lab_pin.sym} -300 730 3 0 {name=l97 sig_type=std_logic lab=r2p_3}
C {sg13g2_pr/rhigh.sym} -200 700 0 0 {name=R2P_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 670 1 0 {name=l98 sig_type=std_logic lab=r2p_3}
C {lab_pin.sym} -200 730 3 0 {name=l99 sig_type=std_logic lab=r2p_4}
C {sg13g2_pr/rhigh.sym} -100 700 0 0 {name=R2P_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 670 1 0 {name=l100 sig_type=std_logic lab=r2p_4}
C {lab_pin.sym} -100 730 3 0 {name=l101 sig_type=std_logic lab=r2p_5}
C {sg13g2_pr/rhigh.sym} 0 700 0 0 {name=R2P_6 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 0 670 1 0 {name=l102 sig_type=std_logic lab=r2p_5}
C {lab_pin.sym} 0 730 3 0 {name=l103 sig_type=std_logic lab=r2p_6}
C {sg13g2_pr/rhigh.sym} 100 700 0 0 {name=R2P_7 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 100 670 1 0 {name=l104 sig_type=std_logic lab=r2p_6}
C {lab_pin.sym} 100 730 3 0 {name=l105 sig_type=std_logic lab=r2p_7}
C {sg13g2_pr/rhigh.sym} 200 700 0 0 {name=R2P_8 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 200 670 1 0 {name=l106 sig_type=std_logic lab=r2p_7}
C {lab_pin.sym} 200 730 3 0 {name=l107 sig_type=std_logic lab=r2p_8}
C {sg13g2_pr/rhigh.sym} 300 700 0 0 {name=R2P_9 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 300 670 1 0 {name=l108 sig_type=std_logic lab=r2p_8}
C {lab_pin.sym} 300 730 3 0 {name=l109 sig_type=std_logic lab=r2p_9}
C {sg13g2_pr/rhigh.sym} 400 700 0 0 {name=R2P_10 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 400 670 1 0 {name=l110 sig_type=std_logic lab=r2p_9}
C {lab_pin.sym} 400 730 3 0 {name=l111 sig_type=std_logic lab=r2p_10}
C {sg13g2_pr/rhigh.sym} 500 700 0 0 {name=R2P_11 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 500 670 1 0 {name=l112 sig_type=std_logic lab=r2p_10}
C {lab_pin.sym} 500 730 3 0 {name=l113 sig_type=std_logic lab=r2p_11}
C {sg13g2_pr/rhigh.sym} 600 700 0 0 {name=R2P_12 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 600 670 1 0 {name=l114 sig_type=std_logic lab=r2p_11}
C {lab_pin.sym} 600 730 3 0 {name=l115 sig_type=std_logic lab=r2p_12}
C {sg13g2_pr/rhigh.sym} 700 700 0 0 {name=R2P_13 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 700 670 1 0 {name=l116 sig_type=std_logic lab=r2p_12}
C {lab_pin.sym} 700 730 3 0 {name=l117 sig_type=std_logic lab=r2p_13}
C {sg13g2_pr/rhigh.sym} 800 700 0 0 {name=R2P_14 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 800 670 1 0 {name=l118 sig_type=std_logic lab=r2p_13}
C {lab_pin.sym} 800 730 3 0 {name=l119 sig_type=std_logic lab=r2p_14}
C {sg13g2_pr/rhigh.sym} 900 700 0 0 {name=R2P_15 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 900 670 1 0 {name=l120 sig_type=std_logic lab=r2p_14}
C {lab_pin.sym} 900 730 3 0 {name=l121 sig_type=std_logic lab=r2p_15}
C {sg13g2_pr/rhigh.sym} 1000 700 0 0 {name=R2P_16 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1000 670 1 0 {name=l122 sig_type=std_logic lab=r2p_15}
C {lab_pin.sym} 1000 730 3 0 {name=l123 sig_type=std_logic lab=r2p_16}
C {sg13g2_pr/rhigh.sym} 1100 700 0 0 {name=R2P_17 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1100 670 1 0 {name=l124 sig_type=std_logic lab=r2p_16}
C {lab_pin.sym} 1100 730 3 0 {name=l125 sig_type=std_logic lab=r2p_17}
C {sg13g2_pr/rhigh.sym} 1200 700 0 0 {name=R2P_18 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1200 670 1 0 {name=l126 sig_type=std_logic lab=r2p_17}
C {lab_pin.sym} 1200 730 3 0 {name=l127 sig_type=std_logic lab=r2p_18}
C {sg13g2_pr/rhigh.sym} 1300 700 0 0 {name=R2P_19 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1300 670 1 0 {name=l128 sig_type=std_logic lab=r2p_18}
C {lab_pin.sym} 1300 730 3 0 {name=l129 sig_type=std_logic lab=s1n}
T {R2N: 19 units, 8.40 MOhm, bpn to s1p, 5 % low as R2P} -560 840 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 1000 0 0 {name=R2N_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 970 1 0 {name=l130 sig_type=std_logic lab=bpn}
C {lab_pin.sym} -500 1030 3 0 {name=l131 sig_type=std_logic lab=r2n_1}
C {sg13g2_pr/rhigh.sym} -400 1000 0 0 {name=R2N_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 970 1 0 {name=l132 sig_type=std_logic lab=r2n_1}
C {lab_pin.sym} -400 1030 3 0 {name=l133 sig_type=std_logic lab=r2n_2}
C {sg13g2_pr/rhigh.sym} -300 1000 0 0 {name=R2N_3 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 970 1 0 {name=l134 sig_type=std_logic lab=r2n_2}
C {lab_pin.sym} -300 1030 3 0 {name=l135 sig_type=std_logic lab=r2n_3}
C {sg13g2_pr/rhigh.sym} -200 1000 0 0 {name=R2N_4 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 970 1 0 {name=l136 sig_type=std_logic lab=r2n_3}
C {lab_pin.sym} -200 1030 3 0 {name=l137 sig_type=std_logic lab=r2n_4}
C {sg13g2_pr/rhigh.sym} -100 1000 0 0 {name=R2N_5 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 970 1 0 {name=l138 sig_type=std_logic lab=r2n_4}
C {lab_pin.sym} -100 1030 3 0 {name=l139 sig_type=std_logic lab=r2n_5}
C {sg13g2_pr/rhigh.sym} 0 1000 0 0 {name=R2N_6 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 0 970 1 0 {name=l140 sig_type=std_logic lab=r2n_5}
C {lab_pin.sym} 0 1030 3 0 {name=l141 sig_type=std_logic lab=r2n_6}
C {sg13g2_pr/rhigh.sym} 100 1000 0 0 {name=R2N_7 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 100 970 1 0 {name=l142 sig_type=std_logic lab=r2n_6}
C {lab_pin.sym} 100 1030 3 0 {name=l143 sig_type=std_logic lab=r2n_7}
C {sg13g2_pr/rhigh.sym} 200 1000 0 0 {name=R2N_8 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 200 970 1 0 {name=l144 sig_type=std_logic lab=r2n_7}
C {lab_pin.sym} 200 1030 3 0 {name=l145 sig_type=std_logic lab=r2n_8}
C {sg13g2_pr/rhigh.sym} 300 1000 0 0 {name=R2N_9 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 300 970 1 0 {name=l146 sig_type=std_logic lab=r2n_8}
C {lab_pin.sym} 300 1030 3 0 {name=l147 sig_type=std_logic lab=r2n_9}
C {sg13g2_pr/rhigh.sym} 400 1000 0 0 {name=R2N_10 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 400 970 1 0 {name=l148 sig_type=std_logic lab=r2n_9}
C {lab_pin.sym} 400 1030 3 0 {name=l149 sig_type=std_logic lab=r2n_10}
C {sg13g2_pr/rhigh.sym} 500 1000 0 0 {name=R2N_11 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 500 970 1 0 {name=l150 sig_type=std_logic lab=r2n_10}
C {lab_pin.sym} 500 1030 3 0 {name=l151 sig_type=std_logic lab=r2n_11}
C {sg13g2_pr/rhigh.sym} 600 1000 0 0 {name=R2N_12 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 600 970 1 0 {name=l152 sig_type=std_logic lab=r2n_11}
C {lab_pin.sym} 600 1030 3 0 {name=l153 sig_type=std_logic lab=r2n_12}
C {sg13g2_pr/rhigh.sym} 700 1000 0 0 {name=R2N_13 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 700 970 1 0 {name=l154 sig_type=std_logic lab=r2n_12}
C {lab_pin.sym} 700 1030 3 0 {name=l155 sig_type=std_logic lab=r2n_13}
C {sg13g2_pr/rhigh.sym} 800 1000 0 0 {name=R2N_14 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 800 970 1 0 {name=l156 sig_type=std_logic lab=r2n_13}
C {lab_pin.sym} 800 1030 3 0 {name=l157 sig_type=std_logic lab=r2n_14}
C {sg13g2_pr/rhigh.sym} 900 1000 0 0 {name=R2N_15 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 900 970 1 0 {name=l158 sig_type=std_logic lab=r2n_14}
C {lab_pin.sym} 900 1030 3 0 {name=l159 sig_type=std_logic lab=r2n_15}
C {sg13g2_pr/rhigh.sym} 1000 1000 0 0 {name=R2N_16 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1000 970 1 0 {name=l160 sig_type=std_logic lab=r2n_15}
C {lab_pin.sym} 1000 1030 3 0 {name=l161 sig_type=std_logic lab=r2n_16}
C {sg13g2_pr/rhigh.sym} 1100 1000 0 0 {name=R2N_17 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1100 970 1 0 {name=l162 sig_type=std_logic lab=r2n_16}
C {lab_pin.sym} 1100 1030 3 0 {name=l163 sig_type=std_logic lab=r2n_17}
C {sg13g2_pr/rhigh.sym} 1200 1000 0 0 {name=R2N_18 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1200 970 1 0 {name=l164 sig_type=std_logic lab=r2n_17}
C {lab_pin.sym} 1200 1030 3 0 {name=l165 sig_type=std_logic lab=r2n_18}
C {sg13g2_pr/rhigh.sym} 1300 1000 0 0 {name=R2N_19 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 1300 970 1 0 {name=l166 sig_type=std_logic lab=r2n_18}
C {lab_pin.sym} 1300 1030 3 0 {name=l167 sig_type=std_logic lab=s1p}
T {R3P: 2 units, 884 kOhm,
lpn to s1n (crossed)} -560 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 1300 0 0 {name=R3P_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 1270 1 0 {name=l168 sig_type=std_logic lab=lpn}
C {lab_pin.sym} -500 1330 3 0 {name=l169 sig_type=std_logic lab=r3p_1}
C {sg13g2_pr/rhigh.sym} -400 1300 0 0 {name=R3P_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 1270 1 0 {name=l170 sig_type=std_logic lab=r3p_1}
C {lab_pin.sym} -400 1330 3 0 {name=l171 sig_type=std_logic lab=s1n}
T {R3N: 2 units, 884 kOhm,
lpp to s1p (crossed)} -160 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -100 1300 0 0 {name=R3N_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -100 1270 1 0 {name=l172 sig_type=std_logic lab=lpp}
C {lab_pin.sym} -100 1330 3 0 {name=l173 sig_type=std_logic lab=r3n_1}
C {sg13g2_pr/rhigh.sym} 0 1300 0 0 {name=R3N_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 0 1270 1 0 {name=l174 sig_type=std_logic lab=r3n_1}
C {lab_pin.sym} 0 1330 3 0 {name=l175 sig_type=std_logic lab=s1p}
T {R4P: 2 units, 884 kOhm,
bpp to s2n} 240 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 300 1300 0 0 {name=R4P_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 300 1270 1 0 {name=l176 sig_type=std_logic lab=bpp}
C {lab_pin.sym} 300 1330 3 0 {name=l177 sig_type=std_logic lab=r4p_1}
C {sg13g2_pr/rhigh.sym} 400 1300 0 0 {name=R4P_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 400 1270 1 0 {name=l178 sig_type=std_logic lab=r4p_1}
C {lab_pin.sym} 400 1330 3 0 {name=l179 sig_type=std_logic lab=s2n}
T {R4N: 2 units, 884 kOhm,
bpn to s2p} 640 1140 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 700 1300 0 0 {name=R4N_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 700 1270 1 0 {name=l180 sig_type=std_logic lab=bpn}
C {lab_pin.sym} 700 1330 3 0 {name=l181 sig_type=std_logic lab=r4n_1}
C {sg13g2_pr/rhigh.sym} 800 1300 0 0 {name=R4N_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} 800 1270 1 0 {name=l182 sig_type=std_logic lab=r4n_1}
C {lab_pin.sym} 800 1330 3 0 {name=l183 sig_type=std_logic lab=s2p}
T {Dummies: 2 units at each end of the array, w and l of a unit so that the
outermost working units see the same poly neighbours as the rest. Both
ends and the body go to vss, as drawn.} -560 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} -500 1600 0 0 {name=RDP_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -500 1570 1 0 {name=l184 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 1630 3 0 {name=l185 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -400 1600 0 0 {name=RDP_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -400 1570 1 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} -400 1630 3 0 {name=l187 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -300 1600 0 0 {name=RDN_1 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -300 1570 1 0 {name=l188 sig_type=std_logic lab=vss}
C {lab_pin.sym} -300 1630 3 0 {name=l189 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} -200 1600 0 0 {name=RDN_2 w=0.5e-6 l=136.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=442k}
C {lab_pin.sym} -200 1570 1 0 {name=l190 sig_type=std_logic lab=vss}
C {lab_pin.sym} -200 1630 3 0 {name=l191 sig_type=std_logic lab=vss}
