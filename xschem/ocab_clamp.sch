v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ocab_clamp} -300 -300 0 0 0.6 0.6 {}
C {iopin.sym} -280 -200 0 1 {name=p1 lab=vss}
C {ipin.sym} -260 -160 0 0 {name=p2 lab=sleep}
C {iopin.sym} 300 -200 0 0 {name=p3 lab=outp}
C {iopin.sym} 300 -160 0 0 {name=p4 lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -30 1 0 {name=l1 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 30 3 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=sleep}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 220 -30 1 0 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 220 30 3 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=sleep}
T {MCP, MCN: hold a pair of outputs at vss in power-down,
with the op-amps' output stages off. 1u/0.13u, about 3 kOhm,
so an input source left at 0.6 V lifts them by under 10 mV
through R1. Off, each adds about 1 fF and under 1 nA at 125 C.} -100 100 0 0 0.3 0.3 {}
