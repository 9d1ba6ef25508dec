* OCAB filter core

.subckt ocab_filter vdd vss ibias inp inn bpp bpn lpp lpn tbusp tbusn
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ init en_lp en_bp en_op en_inj en_in pd gain0 gain1

* bias, common-mode reference, init hold and power-down
xbias vdd vss ibias pd vbn vbp vcm init opamp_init sleep ocab_bias

* first integrator, bandpass output
xop1 vdd vss s1p s1n vcm vbp opamp_init bpp bpn ocab_opamp
xc1p bpp s1n trim1_0 trim1_1 trim1_2 trim1_3 vdd vss ocab_capbank
xc1n bpn s1p trim1_0 trim1_1 trim1_2 trim1_3 vdd vss ocab_capbank

* second integrator, lowpass output
xop2 vdd vss s2p s2n vcm vbp opamp_init lpp lpn ocab_opamp
xc2p lpp s2n trim2_0 trim2_1 trim2_2 trim2_3 vdd vss ocab_capbank
xc2n lpn s2p trim2_0 trim2_1 trim2_2 trim2_3 vdd vss ocab_capbank

* input, damping, feedback and coupling resistors
xres finp finn s1p s1n s2p s2n bpp bpn lpp lpn vss ocab_resistors

* gain steps, input branches switched at op-amp 1's summing nodes
xgain vdd vss finp finn s1p s1n gain0 gain1 ocab_gain

* output clamps for power-down
xclamp1 vss sleep bpp bpn ocab_clamp
xclamp2 vss sleep lpp lpn ocab_clamp

* test bus taps and input switch
xmux vdd vss inp inn finp finn lpp lpn bpp bpn bpp bpn tbusp tbusn
+ en_lp en_bp en_op en_inj en_in ocab_testmux

* wire load estimates
cw_bpp bpp vss 60f
cw_bpn bpn vss 60f
cw_lpp lpp vss 60f
cw_lpn lpn vss 60f
cw_s1p s1p vss 30f
cw_s1n s1n vss 30f
cw_s2p s2p vss 30f
cw_s2n s2n vss 30f
cw_finp finp vss 20f
cw_finn finn vss 20f
cw_vcm vcm vss 40f
cw_vbp vbp vss 40f
.ends
