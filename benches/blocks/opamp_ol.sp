OCAB op-amp open-loop gain and battery coupling
* Hand runs use these kit sections and vdd; signoff replaces them per corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/ocab_opamp.spice
.include ../../build/netlist/ocab_bias.spice
.param vdd=1.2

* Supply, bias and init low
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Vinit init 0 0
xbias vdd 0 ibias vbn vbp vcm init opamp_init ocab_bias
xop vdd 0 inp inn vcm vbp opamp_init outp outn ocab_opamp

* Load each output as the filter does
Cloadp outp 0 2.2p
Cloadn outn 0 2.2p
Rloadp outp vcm 420k
Rloadn outn vcm 420k

* Close the loop at DC only and drive the inputs through 1 F
Lfbp outp inn 1e9
Lfbn outn inp 1e9
Vacp acp 0 dc 0 ac 0.5
Vacn acn 0 dc 0 ac -0.5
Cinp acp inp 1
Cinn acn inn 1

.nodeset v(ibias)=0.4 v(vbn)=0.4 v(vbp)=0.6

.control
echo "opamp_ol: operating point"
op
let out_cm = (v(outp) + v(outn)) / 2
let battery_mv = (v(xop.ya) - v(vbp)) * 1e3
print out_cm battery_mv

echo "opamp_ol: open-loop sweep"
ac dec 40 1 1g
let gain = (v(outp) - v(outn)) / (v(acp) - v(acn))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
let coupling = abs(v(xop.ya) / v(xop.xa))
let a0_db = gain_db[0]
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_ugf_deg find phase_deg at=ugf_hz
meas ac battery_coupling find coupling at=12k
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf_deg
print a0_db ugf_mhz phase_ugf_deg pm_deg battery_coupling
.endc
.end
