* OCAB output noise of the bandpass at the typical trim pair

* The typical corner's search picks pair (5,4), which this deck fixes because a
* plain deck can't search; the row is set at the typical corner alone.
.include spice/ocab_filter.spice
.include benches/fixture.inc
.include benches/fixture_ctrl.inc
.param trim1_b0=1 trim1_b1=0 trim1_b2=1 trim1_b3=0
.param trim2_b0=0 trim2_b1=0 trim2_b2=1 trim2_b3=0
.param ctl_init=0 ctl_lp=0 ctl_bp=0 ctl_op=0 ctl_inj=0 ctl_in=1

vsup vdd 0 {vdd}
vdrvp drvp vss dc 0.6 ac 0.5
vdrvn drvn vss dc 0.6 ac -0.5
xdut vdd vss ibias inp inn bpp bpn lpp lpn tbusp tbusn
+ trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ init en_lp en_bp en_op en_inj en_in ocab_filter

.control
set wr_singlescale
set wr_vecnames
noise v(bpp,bpn) vdrvp dec 400 5k 30k
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
.end
