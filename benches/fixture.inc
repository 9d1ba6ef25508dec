* OCAB bench fixture around the filter core

* ground, bias and power-down
vgnd vss 0 0
ibias vdd ibias 5u
vpd s_pd vss 0
rpd s_pd pd 1k

* input source, 1 kOhm differential at 0.6 V common mode
rsrcp drvp inp 500
rsrcn drvn inn 500

* next-stage and test-bus loads
cbpp bpp vss 2p
cbpn bpn vss 2p
clpp lpp vss 2p
clpn lpn vss 2p
cbusp tbusp vss 10p
cbusn tbusn vss 10p

* trim pins, each from a 1 kOhm source
vtrim10 t10 vss {vdd*trim1_b0}
vtrim11 t11 vss {vdd*trim1_b1}
vtrim12 t12 vss {vdd*trim1_b2}
vtrim13 t13 vss {vdd*trim1_b3}
vtrim20 t20 vss {vdd*trim2_b0}
vtrim21 t21 vss {vdd*trim2_b1}
vtrim22 t22 vss {vdd*trim2_b2}
vtrim23 t23 vss {vdd*trim2_b3}
rtrim10 t10 trim1_0 1k
rtrim11 t11 trim1_1 1k
rtrim12 t12 trim1_2 1k
rtrim13 t13 trim1_3 1k
rtrim20 t20 trim2_0 1k
rtrim21 t21 trim2_1 1k
rtrim22 t22 trim2_2 1k
rtrim23 t23 trim2_3 1k

* gain pins, each from a 1 kOhm source
vgain0 g0 vss {vdd*gain_b0}
vgain1 g1 vss {vdd*gain_b1}
rgain0 g0 gain0 1k
rgain1 g1 gain1 1k
