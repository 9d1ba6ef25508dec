* OCAB top level

.subckt ocab vdd vss ibias inp inn bpp bpn lpp lpn tbusp tbusn
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3 gain0 gain1
+ rst_n pd tclk tcs_n tdi tdo

xcore vdd vss ibias inp inn bpp bpn lpp lpn tbusp tbusn
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ init en_lp en_bp en_op en_inj en_in pd gain0 gain1 ocab_filter

xreg vdd vss rst_n tclk tcs_n tdi tdo init en_lp en_bp en_op en_inj en_in ocab_testreg
.ends
