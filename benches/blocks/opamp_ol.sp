OCAB op-amp open-loop gain and battery coupling
* Hand runs use these kit sections and vdd; signoff replaces them per corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/ocab_opamp.spice
.include ../../build/netlist/ocab_bias.spice
.include ../../build/netlist/ocab_capbank.spice
.include ../../build/netlist/ocab_resistors.spice
.include ../../build/netlist/ocab_testmux.spice
.include ../../build/netlist/ocab_clamp.spice
.include ../../build/netlist/ocab_gain.spice
.include ../../spice/ocab_filter.spice
.include ../fixture.inc
.param vdd=1.2

* Set the operating point with the filter at the typical pair
* The banks carry no DC current, so the pair does not move the operating point.
.param trim1_b0=1 trim1_b1=0 trim1_b2=1 trim1_b3=0
.param trim2_b0=0 trim2_b1=0 trim2_b2=1 trim2_b3=0
.param gain_b0=0 gain_b1=0
Vdd vdd 0 {vdd}
Vdrvp drvp vss 0.6
Vdrvn drvn vss 0.6
Vinit init vss 0
Venlp en_lp vss 0
Venbp en_bp vss 0
Venop en_op vss 0
Veninj en_inj vss 0
Venin en_in vss {vdd}
xdut vdd vss ibias inp inn bpp bpn lpp lpn tbusp tbusn
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ init en_lp en_bp en_op en_inj en_in pd gain0 gain1 ocab_filter

* Copy the filter's bias lines
* The load resistors would otherwise pull vcm, which has about 260 kOhm behind it.
Evcm ol_vcm vss xdut.vcm vss 1
Evbp ol_vbp vss xdut.vbp vss 1
xop vdd vss inp_ol inn_ol ol_vcm ol_vbp vss outp outn ocab_opamp

* Load each output as the filter does
Cloadp outp vss 2.2p
Cloadn outn vss 2.2p
Rloadp outp ol_vcm 420k
Rloadn outn ol_vcm 420k

* Close the loop at DC only, inputs at the first integrator's summing-node level
* Each source lifts the inputs above the outputs by as much as s1 sits above bpp and bpn.
Lfbp outp fbn 1e9
Lfbn outn fbp 1e9
Bshp inp_ol fbp v=(v(xdut.s1p) + v(xdut.s1n) - v(bpp) - v(bpn)) / 2
Bshn inn_ol fbn v=(v(xdut.s1p) + v(xdut.s1n) - v(bpp) - v(bpn)) / 2
Vacp acp vss dc 0 ac 0.5
Vacn acn vss dc 0 ac -0.5
Cinp acp inp_ol 1
Cinn acn inn_ol 1

.control
echo "opamp_ol: operating point"
op
let out_cm = (v(outp) + v(outn)) / 2
let in_cm = (v(inp_ol) + v(inn_ol)) / 2
let filter_out_cm = (v(bpp) + v(bpn)) / 2
let filter_in_cm = (v(xdut.s1p) + v(xdut.s1n)) / 2
let battery_mv = (v(xop.ya) - v(ol_vbp)) * 1e3
print out_cm filter_out_cm in_cm filter_in_cm battery_mv

* Count common modes more than 1 mV from the filter's
let failures = (abs(out_cm - filter_out_cm) gt 1e-3) + (abs(in_cm - filter_in_cm) gt 1e-3)
echo "failures = $&failures"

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
