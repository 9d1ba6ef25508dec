OCAB capacitor bank admittance and switch resistance
* Hand runs use these kit sections and vdd; signoff replaces them per corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/ocab_capbank.spice
.param vdd=1.2

Vdd vdd 0 {vdd}

* Drive codes 0, 5 and 15 from a at 0.4 V plus AC 1, each into its own b source at 0.4 V
Va a 0 dc 0.4 ac 1
Vb0 b0 0 0.4
Vb5 b5 0 0.4
Vb15 b15 0 0.4
xcode0 a b0 0 0 0 0 0 ocab_capbank
xcode5 a b5 vdd 0 vdd 0 0 ocab_capbank
xcode15 a b15 vdd vdd vdd vdd 0 ocab_capbank

* Close every switch in one bank and open every switch in another, with b at 0.42 V
Vbon bon 0 0.42
Vboff boff 0 0.42
xon a bon vdd vdd vdd vdd 0 ocab_capbank
xoff a boff 0 0 0 0 0 ocab_capbank

.control
echo "capbank_ac: switch resistance"
op
let ron0_kohm = 1e-3 / @n.xon.xms0.nsg13_lv_nmos[gds]
let ron1_kohm = 1e-3 / @n.xon.xms1.nsg13_lv_nmos[gds]
let ron2_kohm = 1e-3 / @n.xon.xms2.nsg13_lv_nmos[gds]
let ron3_kohm = 1e-3 / @n.xon.xms3.nsg13_lv_nmos[gds]
print ron0_kohm ron1_kohm ron2_kohm ron3_kohm

* Scale to one Cu for the 100 kOhm budget
let ron0_per_cu_kohm = ron0_kohm
let ron1_per_cu_kohm = ron1_kohm * 2
let ron2_per_cu_kohm = ron2_kohm * 4
let ron3_per_cu_kohm = ron3_kohm * 8
print ron0_per_cu_kohm ron1_per_cu_kohm ron2_per_cu_kohm ron3_per_cu_kohm

* Report where the open switch nodes settle
let voff0 = v(xoff.n0)
let voff1 = v(xoff.n1)
let voff2 = v(xoff.n2)
let voff3 = v(xoff.n3)
print voff0 voff1 voff2 voff3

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
