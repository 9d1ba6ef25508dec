v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocab_capbank} -700 -600 0 0 0.6 0.6 {}
C {iopin.sym} -680 -480 0 1 {name=p1 lab=a}
C {iopin.sym} 2140 -480 0 0 {name=p2 lab=b}
C {ipin.sym} -660 -440 0 0 {name=p3 lab=t0}
C {ipin.sym} -660 -400 0 0 {name=p4 lab=t1}
C {ipin.sym} -660 -360 0 0 {name=p5 lab=t2}
C {ipin.sym} -660 -320 0 0 {name=p6 lab=t3}
C {iopin.sym} -680 -280 0 1 {name=p8 lab=vdd}
C {iopin.sym} -680 -240 0 1 {name=p7 lab=vss}
T {C0 = 6 Cu + 0.41 Cu} -560 -230 0 0 0.45 0.45 {}
T {C0U: 6 units of Cu. C0F: 19.42u square, 0.569 pF.
C0 = 8.850 pF = 0.590 Cn (-0.003 %) at cap_typ.
Bottom plates (c1) on a keep their parasitic off b.} -560 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} -520 0 0 0 {name=C0U1 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -520 -30 1 0 {name=l8 sig_type=std_logic lab=b}
C {lab_pin.sym} -520 30 3 0 {name=l9 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} -420 0 0 0 {name=C0U2 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -420 -30 1 0 {name=l10 sig_type=std_logic lab=b}
C {lab_pin.sym} -420 30 3 0 {name=l11 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} -320 0 0 0 {name=C0U3 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -320 -30 1 0 {name=l12 sig_type=std_logic lab=b}
C {lab_pin.sym} -320 30 3 0 {name=l13 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} -220 0 0 0 {name=C0U4 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -220 -30 1 0 {name=l14 sig_type=std_logic lab=b}
C {lab_pin.sym} -220 30 3 0 {name=l15 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} -120 0 0 0 {name=C0U5 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -120 -30 1 0 {name=l16 sig_type=std_logic lab=b}
C {lab_pin.sym} -120 30 3 0 {name=l17 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} -20 0 0 0 {name=C0U6 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -20 -30 1 0 {name=l18 sig_type=std_logic lab=b}
C {lab_pin.sym} -20 30 3 0 {name=l19 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 80 0 0 0 {name=C0F model=cap_cmim w=19.42e-6 l=19.42e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 -30 1 0 {name=l20 sig_type=std_logic lab=b}
C {lab_pin.sym} 80 30 3 0 {name=l21 sig_type=std_logic lab=a}
T {Binary bits, 1 2 4 8 Cu} 300 -220 0 0 0.45 0.45 {}
T {Cu: 30.28u square, 1.380 pF = 0.092 Cn at cap_typ (1.5 fF/um2 and 40 aF/um).
Bit i has 2^i units from its switch node (n0 to n3) to a. Bottom plates (c1) are on a,
the op-amp output, so their Metal5 load stays off the switch nodes and off b.} 300 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CB0_1 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 1 0 {name=l22 sig_type=std_logic lab=n0}
C {lab_pin.sym} 300 30 3 0 {name=l23 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=CB1_1 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 -30 1 0 {name=l24 sig_type=std_logic lab=n1}
C {lab_pin.sym} 460 30 3 0 {name=l25 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 560 0 0 0 {name=CB1_2 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 -30 1 0 {name=l26 sig_type=std_logic lab=n1}
C {lab_pin.sym} 560 30 3 0 {name=l27 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=CB2_1 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 -30 1 0 {name=l28 sig_type=std_logic lab=n2}
C {lab_pin.sym} 720 30 3 0 {name=l29 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 820 0 0 0 {name=CB2_2 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 820 -30 1 0 {name=l30 sig_type=std_logic lab=n2}
C {lab_pin.sym} 820 30 3 0 {name=l31 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=CB2_3 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 920 -30 1 0 {name=l32 sig_type=std_logic lab=n2}
C {lab_pin.sym} 920 30 3 0 {name=l33 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1020 0 0 0 {name=CB2_4 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1020 -30 1 0 {name=l34 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1020 30 3 0 {name=l35 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1180 0 0 0 {name=CB3_1 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1180 -30 1 0 {name=l36 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1180 30 3 0 {name=l37 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1280 0 0 0 {name=CB3_2 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 -30 1 0 {name=l38 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1280 30 3 0 {name=l39 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=CB3_3 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -30 1 0 {name=l40 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1380 30 3 0 {name=l41 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1480 0 0 0 {name=CB3_4 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 -30 1 0 {name=l42 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1480 30 3 0 {name=l43 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1580 0 0 0 {name=CB3_5 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 -30 1 0 {name=l44 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1580 30 3 0 {name=l45 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1680 0 0 0 {name=CB3_6 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 -30 1 0 {name=l46 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1680 30 3 0 {name=l47 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1780 0 0 0 {name=CB3_7 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1780 -30 1 0 {name=l48 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1780 30 3 0 {name=l49 sig_type=std_logic lab=a}
C {sg13g2_pr/cap_cmim.sym} 1880 0 0 0 {name=CB3_8 model=cap_cmim w=30.28e-6 l=30.28e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1880 -30 1 0 {name=l50 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1880 30 3 0 {name=l51 sig_type=std_logic lab=a}
T {Bit switches} -560 240 0 0 0.45 0.45 {}
T {sg13_lv NMOS with L = 0.2u. At -40 C the 0.13u device has the higher threshold,
and 0.3u leaks twice as much at 125 C. W is the least on a 0.05u grid that gives
50 kOhm per Cu (half the 100 kOhm budget) with the source at 0.42 V, bits 0 to 2
at ss, 1.08 V, -40 C and bit 3 at ff, 1.32 V, 125 C. Junctions are the kit's estimate.
A PMOS across each switch, gated by the complement, holds an on unit's node to b once b
nears vdd, where the NMOS stops conducting. It is 0.15/1u, as the shorts are.} -560 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 520 0 0 {name=MS0 l=0.2u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 340 490 1 0 {name=l52 sig_type=std_logic lab=n0}
C {lab_pin.sym} 340 550 3 0 {name=l53 sig_type=std_logic lab=b}
C {lab_pin.sym} 340 520 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 520 0 0 {name=l55 sig_type=std_logic lab=t0}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 520 0 0 {name=MSP0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 490 1 0 {name=l401 sig_type=std_logic lab=b}
C {lab_pin.sym} 540 550 3 0 {name=l402 sig_type=std_logic lab=n0}
C {lab_pin.sym} 540 520 0 1 {name=l403 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 520 0 0 {name=l404 sig_type=std_logic lab=tb0}
T {MSP0: 0.15/1u, on
with b near vdd} 480 580 0 0 0.3 0.3 {}
T {MS0: 0.3u, 19 kOhm at ss,
filter Q error under 1%} 260 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 520 0 0 {name=MS1 l=0.2u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 780 490 1 0 {name=l56 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 550 3 0 {name=l57 sig_type=std_logic lab=b}
C {lab_pin.sym} 780 520 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 520 0 0 {name=l59 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 520 0 0 {name=MSP1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 980 490 1 0 {name=l405 sig_type=std_logic lab=b}
C {lab_pin.sym} 980 550 3 0 {name=l406 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 520 0 1 {name=l407 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 520 0 0 {name=l408 sig_type=std_logic lab=tb1}
T {MSP1: 0.15/1u, on
with b near vdd} 920 580 0 0 0.3 0.3 {}
T {MS1: 0.6u, 12 kOhm at ss,
filter Q error under 1%} 700 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 520 0 0 {name=MS2 l=0.2u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.374p ad=0.374p ps=2.88u pd=2.88u}
C {lab_pin.sym} 1220 490 1 0 {name=l60 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 550 3 0 {name=l61 sig_type=std_logic lab=b}
C {lab_pin.sym} 1220 520 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 520 0 0 {name=l63 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 520 0 0 {name=MSP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1420 490 1 0 {name=l409 sig_type=std_logic lab=b}
C {lab_pin.sym} 1420 550 3 0 {name=l410 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 520 0 1 {name=l411 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 520 0 0 {name=l412 sig_type=std_logic lab=tb2}
T {MSP2: 0.15/1u, on
with b near vdd} 1360 580 0 0 0.3 0.3 {}
T {MS2: 1.1u, 6 kOhm at ss,
filter Q error under 1%} 1140 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 520 0 0 {name=MS3 l=0.2u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 1660 490 1 0 {name=l64 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1660 550 3 0 {name=l65 sig_type=std_logic lab=b}
C {lab_pin.sym} 1660 520 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 520 0 0 {name=l67 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 520 0 0 {name=MSP3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1860 490 1 0 {name=l413 sig_type=std_logic lab=b}
C {lab_pin.sym} 1860 550 3 0 {name=l414 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1860 520 0 1 {name=l415 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 520 0 0 {name=l416 sig_type=std_logic lab=tb3}
T {MSP3: 0.15/1u, on
with b near vdd} 1800 580 0 0 0.3 0.3 {}
T {MS3: 1.2u, 1.5 kOhm at ff, filter Q
error under 1%. Bit 3 is on only
at the fast end.} 1580 620 0 0 0.3 0.3 {}
T {Off-unit shorts} -560 960 0 0 0.45 0.45 {}
T {An NMOS gated by the bit's complement and a PMOS gated by the bit, from each switch node
to a, short an off unit. The unit then holds no charge and has no swing across it, and n0
to n3 have a DC path at every code. The NMOS alone stops conducting once a nears vdd, as in
a latched start, so the PMOS carries the upper part of the range. Each only has to hold
the switch node's few fF to a, so it is the least width. L = 1u, because an on unit's
short sits off across the integrating capacitor and its leakage at 125 C would cost Q.} -560 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1100 0 0 {name=MH0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 340 1070 1 0 {name=l201 sig_type=std_logic lab=n0}
C {lab_pin.sym} 340 1130 3 0 {name=l202 sig_type=std_logic lab=a}
C {lab_pin.sym} 340 1100 0 1 {name=l203 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1100 0 0 {name=l204 sig_type=std_logic lab=tb0}
T {MH0: 0.15/1u, least width, long} 260 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1100 0 0 {name=MHP0 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 540 1070 1 0 {name=l301 sig_type=std_logic lab=a}
C {lab_pin.sym} 540 1130 3 0 {name=l302 sig_type=std_logic lab=n0}
C {lab_pin.sym} 540 1100 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 1100 0 0 {name=l304 sig_type=std_logic lab=t0}
T {MHP0: 0.15/1u as MH0,
conducts with a near vdd} 480 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1100 0 0 {name=MH1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 780 1070 1 0 {name=l205 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 1130 3 0 {name=l206 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 1100 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1100 0 0 {name=l208 sig_type=std_logic lab=tb1}
T {MH1: 0.15/1u, least width, long} 700 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1100 0 0 {name=MHP1 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 980 1070 1 0 {name=l305 sig_type=std_logic lab=a}
C {lab_pin.sym} 980 1130 3 0 {name=l306 sig_type=std_logic lab=n1}
C {lab_pin.sym} 980 1100 0 1 {name=l307 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1100 0 0 {name=l308 sig_type=std_logic lab=t1}
T {MHP1: 0.15/1u as MH1,
conducts with a near vdd} 920 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MH2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 1070 1 0 {name=l209 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1220 1130 3 0 {name=l210 sig_type=std_logic lab=a}
C {lab_pin.sym} 1220 1100 0 1 {name=l211 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1100 0 0 {name=l212 sig_type=std_logic lab=tb2}
T {MH2: 0.15/1u, least width, long} 1140 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MHP2 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1420 1070 1 0 {name=l309 sig_type=std_logic lab=a}
C {lab_pin.sym} 1420 1130 3 0 {name=l310 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1420 1100 0 1 {name=l311 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 1100 0 0 {name=l312 sig_type=std_logic lab=t2}
T {MHP2: 0.15/1u as MH2,
conducts with a near vdd} 1360 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1100 0 0 {name=MH3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1660 1070 1 0 {name=l213 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1660 1130 3 0 {name=l214 sig_type=std_logic lab=a}
C {lab_pin.sym} 1660 1100 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l216 sig_type=std_logic lab=tb3}
T {MH3: 0.15/1u, least width, long} 1580 1170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 1100 0 0 {name=MHP3 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1860 1070 1 0 {name=l313 sig_type=std_logic lab=a}
C {lab_pin.sym} 1860 1130 3 0 {name=l314 sig_type=std_logic lab=n3}
C {lab_pin.sym} 1860 1100 0 1 {name=l315 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1100 0 0 {name=l316 sig_type=std_logic lab=t3}
T {MHP3: 0.15/1u as MH3,
conducts with a near vdd} 1800 1170 0 0 0.3 0.3 {}
T {Bit complements} -560 1300 0 0 0.45 0.45 {}
T {Least sg13_lv inverter from vdd for each bit. It drives one short's gate only.} -560 1340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1440 0 0 {name=MIP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 340 1410 1 0 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1470 3 0 {name=l218 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 340 1440 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 1440 0 0 {name=l220 sig_type=std_logic lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1560 0 0 {name=MIN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 340 1530 1 0 {name=l221 sig_type=std_logic lab=tb0}
C {lab_pin.sym} 340 1590 3 0 {name=l222 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1560 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 1560 0 0 {name=l224 sig_type=std_logic lab=t0}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1440 0 0 {name=MIP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 780 1410 1 0 {name=l225 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1470 3 0 {name=l226 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 780 1440 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1440 0 0 {name=l228 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1560 0 0 {name=MIN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 780 1530 1 0 {name=l229 sig_type=std_logic lab=tb1}
C {lab_pin.sym} 780 1590 3 0 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1560 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1560 0 0 {name=l232 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1440 0 0 {name=MIP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 1410 1 0 {name=l233 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1470 3 0 {name=l234 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1220 1440 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 1440 0 0 {name=l236 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MIN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1220 1530 1 0 {name=l237 sig_type=std_logic lab=tb2}
C {lab_pin.sym} 1220 1590 3 0 {name=l238 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1560 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 1560 0 0 {name=l240 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1640 1440 0 0 {name=MIP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1660 1410 1 0 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1660 1470 3 0 {name=l242 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1660 1440 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1440 0 0 {name=l244 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 1560 0 0 {name=MIN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1660 1530 1 0 {name=l245 sig_type=std_logic lab=tb3}
C {lab_pin.sym} 1660 1590 3 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1660 1560 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1560 0 0 {name=l248 sig_type=std_logic lab=t3}
T {Dummies} -560 1700 0 0 0.45 0.45 {}
T {Both plates of every dummy are on a, as drawn, so a dummy holds no charge.} -560 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 320 1880 0 0 {name=CDI model=cap_cmim w=30.28e-6 l=30.28e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 320 1850 1 0 {name=l249 sig_type=std_logic lab=a}
C {lab_pin.sym} 320 1910 3 0 {name=l250 sig_type=std_logic lab=a}
T {CDI: 3 full units, the core
corners that C0F leaves, so
the core is a 5 x 5 grid} 260 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 760 1880 0 0 {name=CDE model=cap_cmim w=30.28e-6 l=6e-6 m=20 spiceprefix=X}
C {lab_pin.sym} 760 1850 1 0 {name=l251 sig_type=std_logic lab=a}
C {lab_pin.sym} 760 1910 3 0 {name=l252 sig_type=std_logic lab=a}
T {CDE: 20 ring strips, 30.28u to
match the edge of the unit each
faces, 6u deep to save area} 700 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1880 0 0 {name=CDC model=cap_cmim w=6e-6 l=6e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1200 1850 1 0 {name=l253 sig_type=std_logic lab=a}
C {lab_pin.sym} 1200 1910 3 0 {name=l254 sig_type=std_logic lab=a}
T {CDC: 4 ring corners, 6u square
to close the ring} 1140 1960 0 0 0.3 0.3 {}
