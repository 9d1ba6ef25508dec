OCAB bias cell operating point and init hold
* Hand runs use these kit sections and vdd; signoff replaces them per corner.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/ocab_bias.spice
.param vdd=1.2

* Supply the cell, the reference current and the copy
* In the transient the bias arrives at 100 us, after a reset pulse on init_in from 20 to 40 us.
* init_in then pulses from 600 to 620 us with the bias present, and pd from 1100 to 1300 us.
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Vsupcopy supcopy 0 {vdd}
Ibias ref ibias dc 5u pwl(0 0 100u 0 101u 5u)
Vinit init_in 0 dc 0 pwl(0 0 20u 0 20.01u {vdd} 40u {vdd} 40.01u 0 600u 0 600.01u {vdd} 620u {vdd} 620.01u 0)
Vpd pd 0 dc 0 pwl(0 0 1100u 0 1100.01u {vdd} 1300u {vdd} 1300.01u 0)

xbias vdd 0 ibias pd vbn vbp vcm init_in init sleep ocab_bias

* Load init with both op-amps' init inputs, and sleep with the four clamps
Cinit init 0 10f
Csleep sleep 0 4f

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
let half = v(vdd) / 2
let init_biased = v(init)
set vsupply = "$&v(vdd)"
set half = "$&half"
set init_biased = "$&init_biased"

* init follows init_in once the bias is present
alter vinit dc = $vsupply
op
let init_biased_reset = v(init)
set init_biased_reset = "$&init_biased_reset"

* init stays high with no bias, whatever init_in does
alter ibias dc = 0
op
let init_unbiased_reset = v(init)
set init_unbiased_reset = "$&init_unbiased_reset"
alter vinit dc = 0
op
let init_unbiased = v(init)
let vbn_unbiased = v(vbn)
let vbp_unbiased = v(vbp)
let idd_unbiased_ua = -i(vdd) * 1e6
set init_unbiased = "$&init_unbiased"
print vbn_unbiased vbp_unbiased idd_unbiased_ua

* power-down with the reference still on: mirrors, divider and hold carry no current,
* init high, and the reference current goes to vss
alter ibias dc = 5u
alter vpd dc = $vsupply
op
let init_pd = v(init)
let vbn_pd_mv = v(vbn) * 1e3
let vcm_pd_mv = v(vcm) * 1e3
let idd_pd_na = -i(vdd) * 1e9
let vbp_pd = v(vbp)
set init_pd = "$&init_pd"
set vbn_pd_mv = "$&vbn_pd_mv"
set vcm_pd_mv = "$&vcm_pd_mv"
set idd_pd_na = "$&idd_pd_na"
set vbp_pd = "$&vbp_pd"
print vbn_pd_mv vcm_pd_mv idd_pd_na vbp_pd
alter vpd dc = 0
alter ibias dc = 0

echo "bias_op: release and hold thresholds"
set release_ua = -1
set hold_ua = -1
dc ibias 0 6u 0.01u
meas dc release_at when v(init)=$half fall=1
let release_ua = release_at * 1e6
set release_ua = "$&release_ua"
dc ibias 6u 0 -0.01u
meas dc hold_at when v(init)=$half rise=1
let hold_ua = hold_at * 1e6
set hold_ua = "$&hold_ua"

echo "bias_op: bias arriving after a reset, a reset pulse and a power-down cycle"
set hold_min_v = -1
set release_delay_us = -1
set init_end_v = -1
set reset_delay_us = -1
set wake_delay_us = -1
tran 0.1u 1600u
meas tran hold_min min v(init) from=1u to=100u
meas tran released_at when v(init)=$half fall=1 from=100u
meas tran init_end find v(init) at=590u
meas tran reset_at when v(init)=$half fall=1 from=620u
meas tran pd_min min v(init) from=1101u to=1300u
meas tran woken_at when v(init)=$half fall=1 from=1300u
let release_delay_us = (released_at - 100u) * 1e6
let reset_delay_us = (reset_at - 620u) * 1e6
let wake_delay_us = (woken_at - 1300u) * 1e6
set hold_min_v = "$&hold_min"
set release_delay_us = "$&release_delay_us"
set init_end_v = "$&init_end"
set reset_delay_us = "$&reset_delay_us"
set wake_delay_us = "$&wake_delay_us"
set pd_min_v = "$&pd_min"

* Print the levels and thresholds in this plot
let init_biased = $init_biased
let init_biased_reset = $init_biased_reset
let init_unbiased = $init_unbiased
let init_unbiased_reset = $init_unbiased_reset
let release_ua = $release_ua
let hold_ua = $hold_ua
let hold_min_v = $hold_min_v
let init_end_v = $init_end_v
let reset_delay_us = $reset_delay_us
let wake_delay_us = $wake_delay_us
let pd_min_v = $pd_min_v
let init_pd = $init_pd
let vbn_pd_mv = $vbn_pd_mv
let vcm_pd_mv = $vcm_pd_mv
let idd_pd_na = $idd_pd_na
print init_biased init_biased_reset init_unbiased init_unbiased_reset
print release_ua hold_ua
print hold_min_v release_delay_us init_end_v reset_delay_us wake_delay_us pd_min_v
print init_pd vbn_pd_mv vcm_pd_mv idd_pd_na

* Count every level or threshold that misses, and any measure that did not run
let high = 0.9 * $vsupply
let low = 0.1 * $vsupply
let failures = (init_biased gt low) + (init_biased_reset lt high)
let failures = failures + (init_unbiased lt high) + (init_unbiased_reset lt high)
let failures = failures + (release_ua le 0) + (release_ua ge 5) + (hold_ua le 0) + (hold_ua gt release_ua)
let failures = failures + (hold_min_v lt high) + (release_delay_us le 0) + (init_end_v gt low)
* The hold must restart from the later release, so each delay is the timer's own, over 100 us.
let failures = failures + (release_delay_us lt 100) + (reset_delay_us lt 100) + (wake_delay_us lt 100)
let failures = failures + (pd_min_v lt high) + (init_pd lt high)
* The power-down current is held to the chip's standby limit of 1 uA, which leakage nears only when hot.
let failures = failures + (vbn_pd_mv gt 50) + (vcm_pd_mv gt 10) + (idd_pd_na gt 1000)
echo "failures = $&failures"
.endc
.end
