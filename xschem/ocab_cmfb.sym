v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -80 40 -80 {}
L 4 40 -80 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -80 {}
L 4 -60 -60 -40 -60 {}
L 4 -60 -40 -40 -40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 -60 40 -40 40 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 -62.5 -57.5 -57.5 {name=vdd dir=inout}
B 5 -62.5 -42.5 -57.5 -37.5 {name=vss dir=inout}
B 5 -62.5 -22.5 -57.5 -17.5 {name=outp dir=in}
B 5 -62.5 -2.5 -57.5 2.5 {name=outn dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=vcm dir=in}
B 5 -62.5 37.5 -57.5 42.5 {name=vbp dir=in}
B 5 -62.5 57.5 -57.5 62.5 {name=cmc dir=out}
T {@name} -35 -100 0 0 0.2 0.2 {}
T {@symname} -35 85 0 0 0.2 0.2 {}
T {vdd} -35 -65 0 0 0.15 0.15 {}
T {vss} -35 -45 0 0 0.15 0.15 {}
T {outp} -35 -25 0 0 0.15 0.15 {}
T {outn} -35 -5 0 0 0.15 0.15 {}
T {vcm} -35 15 0 0 0.15 0.15 {}
T {vbp} -35 35 0 0 0.15 0.15 {}
T {cmc} -35 55 0 0 0.15 0.15 {}
