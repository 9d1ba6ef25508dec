OCAB bias cell operating point
* Hand runs use these kit sections and vdd; signoff replaces them per corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/ocab_bias.spice
.param vdd=1.2

* Supply the cell, the reference current and the copy
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Vsupcopy supcopy 0 {vdd}
Ibias ref ibias 5u

xbias vdd 0 ibias vbn vbp vcm ocab_bias

* Copy vbp into 0.4 V with a two-unit PMOS
xcopy copy vbp supcopy supcopy sg13_lv_pmos w=4u l=1u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u
Vcopy copy 0 0.4

* Start the diode near its bias, because at -40 C the first iteration finds no path from ibias
.nodeset v(ibias)=0.4 v(vbn)=0.4 v(vbp)=0.6

.control
echo "bias_op: operating point"
op
let vcm_ratio = v(vcm) / v(vdd)
let idd_ua = -i(vdd) * 1e6
let itotal_ua = (-i(vdd) - i(vref)) * 1e6
let icopy_ua = i(vcopy) * 1e6
print vbn vbp vcm vcm_ratio
print idd_ua itotal_ua icopy_ua
.endc
.end
