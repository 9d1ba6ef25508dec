OCAB capacitor bank switch nodes with both plates at vdd
* Kit sections and supply of a hand run at typical
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/ocab_capbank.spice
.param vdd=1.2

Vdd vdd 0 {vdd}

* Hold a and b of each bank at vdd through 1 MOhm, as a latched start holds the outputs and summing nodes
Ra0 a0 vdd 1meg
Rb0 b0 vdd 1meg
Ra15 a15 vdd 1meg
Rb15 b15 vdd 1meg
xcode0 a0 b0 0 0 0 0 vdd 0 ocab_capbank
xcode15 a15 b15 vdd vdd vdd vdd vdd 0 ocab_capbank

.control
echo "capbank_high_op: switch nodes against vdd, mV"
op
let code0_n0_mv = (v(xcode0.n0) - v(vdd)) * 1e3
let code0_n1_mv = (v(xcode0.n1) - v(vdd)) * 1e3
let code0_n2_mv = (v(xcode0.n2) - v(vdd)) * 1e3
let code0_n3_mv = (v(xcode0.n3) - v(vdd)) * 1e3
let code15_n0_mv = (v(xcode15.n0) - v(vdd)) * 1e3
let code15_n1_mv = (v(xcode15.n1) - v(vdd)) * 1e3
let code15_n2_mv = (v(xcode15.n2) - v(vdd)) * 1e3
let code15_n3_mv = (v(xcode15.n3) - v(vdd)) * 1e3
let plates_mv = (v(a0) - v(vdd)) * 1e3
print plates_mv
print code0_n0_mv code0_n1_mv code0_n2_mv code0_n3_mv
print code15_n0_mv code15_n1_mv code15_n2_mv code15_n3_mv

* Count switch nodes more than 10 mV from vdd
let failures = 0
let failures = failures + (abs(code0_n0_mv) gt 10) + (abs(code0_n1_mv) gt 10)
let failures = failures + (abs(code0_n2_mv) gt 10) + (abs(code0_n3_mv) gt 10)
let failures = failures + (abs(code15_n0_mv) gt 10) + (abs(code15_n1_mv) gt 10)
let failures = failures + (abs(code15_n2_mv) gt 10) + (abs(code15_n3_mv) gt 10)
echo "failures = $&failures"
.endc
.end
