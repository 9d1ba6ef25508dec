OCAB filter resistors at 1 V
* Hand runs use these kit sections and vdd; signoff replaces them per corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/ocab_resistors.spice
.param vdd=1.2

* Hold the driven ends at 1 V and the summing ends at 0 V, each from its own source
Vfinp finp 0 1
Vfinn finn 0 1
Vbpp bpp 0 1
Vbpn bpn 0 1
Vlpp lpp 0 1
Vlpn lpn 0 1
Vs1p s1p 0 0
Vs1n s1n 0 0
Vs2p s2p 0 0
Vs2n s2n 0 0

xres finp finn s1p s1n s2p s2n bpp bpn lpp lpn 0 ocab_resistors

.control
echo "resistors_op: 1 V across every string"
op

* Take R2 from a difference of currents, because it shares its driven end with R4
let r1p_kohm = 1e-3 / -i(vfinp)
let r1n_kohm = 1e-3 / -i(vfinn)
let r2p_kohm = 1e-3 / (-i(vbpp) - i(vs2n))
let r2n_kohm = 1e-3 / (-i(vbpn) - i(vs2p))
let r3p_kohm = 1e-3 / -i(vlpn)
let r3n_kohm = 1e-3 / -i(vlpp)
let r4p_kohm = 1e-3 / i(vs2n)
let r4n_kohm = 1e-3 / i(vs2p)
let r2_r1_p = r2p_kohm / r1p_kohm
let r2_r1_n = r2n_kohm / r1n_kohm
let r2_r3_p = r2p_kohm / r3p_kohm
let r2_r3_n = r2n_kohm / r3n_kohm
print r1p_kohm r1n_kohm r2p_kohm r2n_kohm
print r3p_kohm r3n_kohm r4p_kohm r4n_kohm
print r2_r1_p r2_r1_n r2_r3_p r2_r3_n
.endc
.end
