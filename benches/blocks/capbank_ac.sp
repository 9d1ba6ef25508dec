OCAB capacitor bank admittance, switch resistance and plate levels
* Hand runs use these kit sections and vdd; signoff replaces them per corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/ocab_capbank.spice
.param vdd=1.2

Vdd vdd 0 {vdd}

* Drive codes 0, 5 and 15 from a at 0.4 V plus AC 1, each into its own b source at 0.42 V
* b sits 20 mV above a, so an off plate tied to a reads apart from an on plate tied to b.
Va a 0 dc 0.4 ac 1
Vb0 b0 0 0.42
Vb5 b5 0 0.42
Vb15 b15 0 0.42
xcode0 a b0 0 0 0 0 vdd 0 ocab_capbank
xcode5 a b5 vdd 0 vdd 0 vdd 0 ocab_capbank
xcode15 a b15 vdd vdd vdd vdd vdd 0 ocab_capbank

.control
echo "capbank_ac: switch resistance"
op
let ron0_kohm = 1e-3 / @n.xcode15.xms0.nsg13_lv_nmos[gds]
let ron1_kohm = 1e-3 / @n.xcode15.xms1.nsg13_lv_nmos[gds]
let ron2_kohm = 1e-3 / @n.xcode15.xms2.nsg13_lv_nmos[gds]
let ron3_kohm = 1e-3 / @n.xcode15.xms3.nsg13_lv_nmos[gds]
print ron0_kohm ron1_kohm ron2_kohm ron3_kohm

* Scale to one Cu for the 100 kOhm budget
let ron0_per_cu_kohm = ron0_kohm
let ron1_per_cu_kohm = ron1_kohm * 2
let ron2_per_cu_kohm = ron2_kohm * 4
let ron3_per_cu_kohm = ron3_kohm * 8
print ron0_per_cu_kohm ron1_per_cu_kohm ron2_per_cu_kohm ron3_per_cu_kohm

echo "capbank_ac: switch-side plates against the summing node, mV"
* An on plate must sit on b (0 mV) and an off plate on a (-20 mV). A plate with no
* DC path reads whatever gmin makes of it, near -420 mV.
let code0_n0_mv = (v(xcode0.n0) - v(b0)) * 1e3
let code0_n1_mv = (v(xcode0.n1) - v(b0)) * 1e3
let code0_n2_mv = (v(xcode0.n2) - v(b0)) * 1e3
let code0_n3_mv = (v(xcode0.n3) - v(b0)) * 1e3
let code5_n0_mv = (v(xcode5.n0) - v(b5)) * 1e3
let code5_n1_mv = (v(xcode5.n1) - v(b5)) * 1e3
let code5_n2_mv = (v(xcode5.n2) - v(b5)) * 1e3
let code5_n3_mv = (v(xcode5.n3) - v(b5)) * 1e3
let code15_n0_mv = (v(xcode15.n0) - v(b15)) * 1e3
let code15_n1_mv = (v(xcode15.n1) - v(b15)) * 1e3
let code15_n2_mv = (v(xcode15.n2) - v(b15)) * 1e3
let code15_n3_mv = (v(xcode15.n3) - v(b15)) * 1e3
print code0_n0_mv code0_n1_mv code0_n2_mv code0_n3_mv
print code5_n0_mv code5_n1_mv code5_n2_mv code5_n3_mv
print code15_n0_mv code15_n1_mv code15_n2_mv code15_n3_mv

* Count plates more than 1 mV from where their bit puts them
let off_mv = (v(a) - v(b0)) * 1e3
let failures = 0
let failures = failures + (abs(code0_n0_mv - off_mv) gt 1) + (abs(code0_n1_mv - off_mv) gt 1)
let failures = failures + (abs(code0_n2_mv - off_mv) gt 1) + (abs(code0_n3_mv - off_mv) gt 1)
let failures = failures + (abs(code5_n0_mv) gt 1) + (abs(code5_n1_mv - off_mv) gt 1)
let failures = failures + (abs(code5_n2_mv) gt 1) + (abs(code5_n3_mv - off_mv) gt 1)
let failures = failures + (abs(code15_n0_mv) gt 1) + (abs(code15_n1_mv) gt 1)
let failures = failures + (abs(code15_n2_mv) gt 1) + (abs(code15_n3_mv) gt 1)
echo "failures = $&failures"

echo "capbank_ac: admittance at 12 kHz"
ac lin 1 12k 12k
let omega = 2 * pi * 12e3
let c_code0_pf = imag(i(vb0)) / omega * 1e12
let c_code5_pf = imag(i(vb5)) / omega * 1e12
let c_code15_pf = imag(i(vb15)) / omega * 1e12
let q_code0 = imag(i(vb0)) / real(i(vb0))
let q_code5 = imag(i(vb5)) / real(i(vb5))
let q_code15 = imag(i(vb15)) / real(i(vb15))
print c_code0_pf c_code5_pf c_code15_pf
print q_code0 q_code5 q_code15
.endc
.end
