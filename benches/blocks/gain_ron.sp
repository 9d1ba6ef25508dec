* ocab_gain switch resistance, share of each step and off-branch level

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../build/netlist/ocab_gain.spice

.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvss vss 0 0

* inputs at 0.6 V, summing nodes swept over the levels that the steps give
vfin fin 0 0.6
vsum sum 0 0.4

* code 3 closes every branch, code 0 opens them all
xon vdd vss fin fin sum sum vdd vdd ocab_gain
xoff vdd vss fin fin sum sum vss vss ocab_gain

.control
set noaskquit
let failures = 0

save all
dc vsum 0.3 0.5 0.05
if length(v(sum)) <> 5
  echo "error: dc sweep did not run"
  echo "failures = 1"
  quit 1
end

* share of each branch taken by its switch, the larger half
let share_a = max(v(xon.arm_ap) - v(sum), v(xon.arm_an) - v(sum)) / (v(fin) - v(sum))
let share_b = max(v(xon.arm_bp) - v(sum), v(xon.arm_bn) - v(sum)) / (v(fin) - v(sum))
let share_c = max(v(xon.arm_cp) - v(sum), v(xon.arm_cn) - v(sum)) / (v(fin) - v(sum))

* switch resistance against the drawn strings, 20, 10 and 5 units of 442 kOhm
let ron_a = share_a / (1 - share_a) * 8.84e6
let ron_c = share_c / (1 - share_c) * 2.21e6
let ron_a_max_kohm = vecmax(ron_a) / 1k
let ron_c_max_kohm = vecmax(ron_c) / 1k

* each step's gain lost to its switches, R1's conductance as unit
let step1 = 20 * log10((2 - share_a) / 2)
let step2 = 20 * log10((4 - share_a - 2 * share_b) / 4)
let step3 = 20 * log10((8 - share_a - 2 * share_b - 4 * share_c) / 8)
let step1_switch_db = vecmin(step1)
let step2_switch_db = vecmin(step2)
let step3_switch_db = vecmin(step3)

* off branches follow the input through their strings
* The off switch's leakage at 125 C lifts them by under 1 mV; 5 mV would mean a branch with no DC path.
let off_ap = abs(v(xoff.arm_ap) - v(fin))
let off_cn = abs(v(xoff.arm_cn) - v(fin))
let off_branch_mv = max(vecmax(off_ap), vecmax(off_cn)) / 1m

echo "ron_a_max_kohm = $&ron_a_max_kohm"
echo "ron_c_max_kohm = $&ron_c_max_kohm"
echo "step1_switch_db = $&step1_switch_db"
echo "step2_switch_db = $&step2_switch_db"
echo "step3_switch_db = $&step3_switch_db"
echo "off_branch_mv = $&off_branch_mv"

* a step may lose at most 0.05 dB, a tenth of the step tolerance
if min(step1_switch_db, min(step2_switch_db, step3_switch_db)) < -0.05
  let failures = failures + 1
end
if off_branch_mv > 5
  let failures = failures + 1
end
echo "failures = $&failures"
quit 0
.endc
.end
