* ocab_testmux on-resistance, off leakage and switching order

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.param vdd=1.2
.include ../../build/netlist/ocab_testmux.spice

.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vvss vss 0 0

* on-resistance, input pass gate and lp tap closed with 1 mV across each
vsig sig 0 0.5
vron_in sig ron_inp 0
eron_fin ron_fin_ref 0 sig 0 1
vron_fin ron_fin_ref ron_finp 1m
vron_tap sig ron_lpp 0
eron_bus ron_bus_ref 0 sig 0 1
vron_bus ron_bus_ref ron_tbusp 1m
vron_rest ron_rest 0 0.4
vron_on ron_on 0 {vdd}
xron vdd vss ron_inp ron_rest ron_finp ron_rest ron_lpp ron_rest ron_rest ron_rest ron_rest ron_rest
+ ron_tbusp ron_rest ron_on vss vss vss ron_on ocab_testmux

* leakage with every path open, filter side at 0.4 V and bus wires at the rails
vleak_lpp leak_lpp_src 0 0.4
vleak_lpn leak_lpn_src 0 0.4
vleak_finp leak_finp_src 0 0.4
vleak_finn leak_finn_src 0 0.4
vleak_rest leak_rest 0 0.4
vleak_high leak_high 0 {vdd}
xleak vdd vss leak_rest leak_rest leak_finp_src leak_finn_src leak_lpp_src leak_lpn_src leak_rest leak_rest
+ leak_rest leak_rest vss leak_high vss vss vss vss vss ocab_testmux

* switching from lp to bp at 100 ns, to injection at 400 ns and back at 700 ns
ven_lp en_lp_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
ven_bp en_bp_src 0 pwl(0 0 100n 0 101n {vdd})
ven_in en_in_src 0 pwl(0 {vdd} 400n {vdd} 401n 0 700n 0 701n {vdd})
ven_inj en_inj_src 0 pwl(0 0 400n 0 401n {vdd} 700n {vdd} 701n 0)
ren_lp en_lp_src sw_en_lp 1k
ren_bp en_bp_src sw_en_bp 1k
ren_in en_in_src sw_en_in 1k
ren_inj en_inj_src sw_en_inj 1k
vsw_mid sw_mid 0 0.4
xsw vdd vss sw_mid sw_mid sw_mid sw_mid sw_mid sw_mid sw_mid sw_mid sw_mid sw_mid
+ sw_mid sw_mid sw_en_lp sw_en_bp vss sw_en_inj sw_en_in ocab_testmux

.control
set noaskquit
let failures = 0

* on-resistance and leakage from a sweep of the signal level
save all
dc vsig 0.3 0.7 0.1
if length(v(sig)) <> 5
  echo "error: dc sweep did not run"
  echo "failures = 1"
  quit 1
end
let vsupply = v(vdd)[0]
let ron_in = 1m / abs(i(vron_in))
let ron_path = 1m / abs(i(vron_tap))
let ron_in_0v3_kohm = ron_in[0] / 1k
let ron_in_0v6_kohm = ron_in[3] / 1k
let ron_in_0v7_kohm = ron_in[4] / 1k
let ron_in_max_kohm = vecmax(ron_in) / 1k
let ron_tap_0v3_kohm = ron_path[0] / 1k
let ron_tap_0v4_kohm = ron_path[1] / 1k
let ron_tap_0v5_kohm = ron_path[2] / 1k
let leak_tap_bus_low_na = abs(i(vleak_lpp)[0]) / 1n
let leak_tap_bus_high_na = abs(i(vleak_lpn)[0]) / 1n
let leak_inj_bus_low_na = abs(i(vleak_finp)[0]) / 1n
let leak_inj_bus_high_na = abs(i(vleak_finn)[0]) / 1n
echo "ron_in_0v3_kohm = $&ron_in_0v3_kohm"
echo "ron_in_0v6_kohm = $&ron_in_0v6_kohm"
echo "ron_in_0v7_kohm = $&ron_in_0v7_kohm"
echo "ron_in_max_kohm = $&ron_in_max_kohm"
echo "ron_tap_0v3_kohm = $&ron_tap_0v3_kohm"
echo "ron_tap_0v4_kohm = $&ron_tap_0v4_kohm"
echo "ron_tap_0v5_kohm = $&ron_tap_0v5_kohm"
echo "leak_tap_bus_low_na = $&leak_tap_bus_low_na"
echo "leak_tap_bus_high_na = $&leak_tap_bus_high_na"
echo "leak_inj_bus_low_na = $&leak_inj_bus_low_na"
echo "leak_inj_bus_high_na = $&leak_inj_bus_high_na"

* check the input pass gate against R1
if ron_in_max_kohm > 50
  let failures = failures + 1
  echo "fail: input pass gate above 50 kOhm between 0.3 and 0.7 V"
end
set dc_failures = "$&failures"

* switching delays, enable to device gates, all at half the supply
* A path counts as open once both of its gates have crossed, and as closed
* once either has, so each figure is the pessimistic one.
tran 10p 1u 0 1n
let last = length(time) - 1
if last < 1 or time[last] < 0.99u
  echo "error: transient stopped early"
  echo "failures = 1"
  quit 1
end
let failures = $dc_failures
let half = v(vdd)[0] / 2

* find each enable edge and the gate crossings after it
let tap_open_edge = -1
let tap_open_ngate = -1
let tap_open_pgate = -1
meas tran tap_open_edge when v(sw_en_lp)=half fall=1 from=90n to=390n
meas tran tap_open_ngate when v(xsw.lp_ngate)=half fall=1 from=90n to=390n
meas tran tap_open_pgate when v(xsw.lp_pgate)=half rise=1 from=90n to=390n
let tap_close_edge = -1
let tap_close_ngate = -1
let tap_close_pgate = -1
meas tran tap_close_edge when v(sw_en_bp)=half rise=1 from=90n to=390n
meas tran tap_close_ngate when v(xsw.bp_ngate)=half rise=1 from=90n to=390n
meas tran tap_close_pgate when v(xsw.bp_pgate)=half fall=1 from=90n to=390n
let in_open_edge = -1
let in_open_ngate = -1
let in_open_pgate = -1
meas tran in_open_edge when v(sw_en_in)=half fall=1 from=390n to=690n
meas tran in_open_ngate when v(xsw.in_ngate)=half fall=1 from=390n to=690n
meas tran in_open_pgate when v(xsw.in_pgate)=half rise=1 from=390n to=690n
let inj_close_edge = -1
let inj_close_ngate = -1
let inj_close_pgate = -1
meas tran inj_close_edge when v(sw_en_inj)=half rise=1 from=390n to=690n
meas tran inj_close_ngate when v(xsw.inj_ngate)=half rise=1 from=390n to=690n
meas tran inj_close_pgate when v(xsw.inj_pgate)=half fall=1 from=390n to=690n
let inj_open_edge = -1
let inj_open_ngate = -1
let inj_open_pgate = -1
meas tran inj_open_edge when v(sw_en_inj)=half fall=1 from=690n to=1000n
meas tran inj_open_ngate when v(xsw.inj_ngate)=half fall=1 from=690n to=1000n
meas tran inj_open_pgate when v(xsw.inj_pgate)=half rise=1 from=690n to=1000n
let in_close_edge = -1
let in_close_ngate = -1
let in_close_pgate = -1
meas tran in_close_edge when v(sw_en_in)=half rise=1 from=690n to=1000n
meas tran in_close_ngate when v(xsw.in_ngate)=half rise=1 from=690n to=1000n
meas tran in_close_pgate when v(xsw.in_pgate)=half fall=1 from=690n to=1000n

* check that every measure ran
if tap_open_edge < 0 or tap_open_ngate < 0 or tap_open_pgate < 0
  let failures = failures + 1
  echo "fail: no crossing found for tap_open"
end
if tap_close_edge < 0 or tap_close_ngate < 0 or tap_close_pgate < 0
  let failures = failures + 1
  echo "fail: no crossing found for tap_close"
end
if in_open_edge < 0 or in_open_ngate < 0 or in_open_pgate < 0
  let failures = failures + 1
  echo "fail: no crossing found for in_open"
end
if inj_close_edge < 0 or inj_close_ngate < 0 or inj_close_pgate < 0
  let failures = failures + 1
  echo "fail: no crossing found for inj_close"
end
if inj_open_edge < 0 or inj_open_ngate < 0 or inj_open_pgate < 0
  let failures = failures + 1
  echo "fail: no crossing found for inj_open"
end
if in_close_edge < 0 or in_close_ngate < 0 or in_close_pgate < 0
  let failures = failures + 1
  echo "fail: no crossing found for in_close"
end

* take the later gate for an opening path and the earlier for a closing one
let tap_open_ns = (max(tap_open_ngate, tap_open_pgate) - tap_open_edge) / 1n
let in_open_ns = (max(in_open_ngate, in_open_pgate) - in_open_edge) / 1n
let inj_open_ns = (max(inj_open_ngate, inj_open_pgate) - inj_open_edge) / 1n
let tap_close_ns = (min(tap_close_ngate, tap_close_pgate) - tap_close_edge) / 1n
let inj_close_ns = (min(inj_close_ngate, inj_close_pgate) - inj_close_edge) / 1n
let in_close_ns = (min(in_close_ngate, in_close_pgate) - in_close_edge) / 1n
echo "tap_open_ns = $&tap_open_ns"
echo "tap_close_ns = $&tap_close_ns"
echo "in_open_ns = $&in_open_ns"
echo "inj_close_ns = $&inj_close_ns"
echo "inj_open_ns = $&inj_open_ns"
echo "in_close_ns = $&in_close_ns"

* check break before make for each change of path
if tap_open_ns >= tap_close_ns
  let failures = failures + 1
  echo "fail: the lp tap opens after the bp tap closes"
end
if in_open_ns >= inj_close_ns
  let failures = failures + 1
  echo "fail: the input gate opens after the injection gate closes"
end
if inj_open_ns >= in_close_ns
  let failures = failures + 1
  echo "fail: the injection gate opens after the input gate closes"
end

echo "failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
