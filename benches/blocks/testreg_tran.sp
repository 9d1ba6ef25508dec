* ocab_testreg transistor-level write and decode

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../build/netlist/ocab_testreg.spice

.param vdd=1.2
.options method=gear

* supply
vvdd vdd 0 {vdd}
vvss vss 0 0

* serial port and reset, each through 1 kOhm with 1 ns edges
* tclk rises at 0.5 us past each microsecond. Each write lowers tcs_n for three
* rising edges, then one more edge passes with tcs_n high.
vrst rst_src 0 pwl(0 0 1u 0 1.001u {vdd} 18.2u {vdd} 18.201u 0)
vclk tclk_src 0 pulse(0 {vdd} 0.5u 1n 1n 499n 1u)
vcs tcs_src 0 pwl(0 {vdd}
+ 2.2u {vdd} 2.201u 0 5.2u 0 5.201u {vdd}
+ 6.2u {vdd} 6.201u 0 9.2u 0 9.201u {vdd}
+ 10.2u {vdd} 10.201u 0 13.2u 0 13.201u {vdd}
+ 14.2u {vdd} 14.201u 0 17.2u 0 17.201u {vdd})
vdi tdi_src 0 pwl(0 0
+ 3.1u 0 3.101u {vdd} 4.1u {vdd} 4.101u 0
+ 8.1u 0 8.101u {vdd} 11.1u {vdd} 11.101u 0
+ 15.1u 0 15.101u {vdd} 17.1u {vdd} 17.101u 0)
rrst rst_src rst_n 1k
rclk tclk_src tclk 1k
rcs tcs_src tcs_n 1k
rdi tdi_src tdi 1k

* load every digital pin with 0.5 pF
* Without it ngspice stops with 'timestep too small' on rst_n, where eight
* gates hang on the 1 kOhm source, and at 1.32 V and -40 C it stops on a tclk
* edge unless the other pins carry it too. A pad and its wiring carry as much.
crst rst_n 0 0.5p
cclk tclk 0 0.5p
ccs tcs_n 0 0.5p
cdi tdi 0 0.5p

* register under test, each output loaded by a driver input
xreg vdd vss rst_n tclk tcs_n tdi tdo init en_lp en_bp en_op en_inj en_in ocab_testreg
ctdo tdo 0 5f
cinit init 0 5f
clp en_lp 0 5f
cbp en_bp 0 5f
cop en_op 0 5f
cinj en_inj 0 5f
cin en_in 0 5f

.control
set noaskquit
save vdd tdo init en_lp en_bp en_op en_inj en_in
tran 10n 19u 0 100n
let last = length(time) - 1
if last < 1 or time[last] < 18.99u
  echo "error: transient stopped early"
  echo "failures = 1"
  quit 1
end

* expected outputs after each step
* columns init tdo en_lp en_bp en_op en_inj en_in, one row a step
compose check_times values 0.9u 1.9u 5.9u 9.9u 13.9u 17.9u 18.9u
compose expect values
+ 1 0 0 0 0 0 1
+ 0 0 0 0 0 0 1
+ 0 0 0 1 0 0 1
+ 0 0 1 0 0 0 1
+ 0 1 0 0 0 1 0
+ 0 0 0 0 1 0 1
+ 1 0 0 0 0 0 1
let vsupply = v(vdd)[0]
let high_limit = 0.9 * vsupply
let low_limit = 0.1 * vsupply
let failures = 0
let step_index = 0

foreach step reset idle w010 w001 w100 w011 clear
  let name_index = 0
  let worst_glitch = 0
  let check_time = check_times[step_index]
  let level_window = (time ge check_time - 200n) and (time le check_time)
  if step_index > 0
    let start_time = check_times[step_index - 1]
    let glitch_window = (time ge start_time) and (time le check_time)
  end

  foreach name init tdo en_lp en_bp en_op en_inj en_in
    let entry = step_index * 7 + name_index
    let expected = expect[entry]

    * check the mean level over 200 ns before the check time
    let samples = mean(level_window)
    if samples = 0
      let failures = failures + 1
      echo "fail: no samples before the $step check"
      let level = -1
    else
      let level = mean(v($name) * level_window) / samples
    end
    echo "{$name}_$step = $&level"
    if expected = 1
      if level < high_limit
        let failures = failures + 1
        echo "fail: $name after $step expected high"
      end
    else
      if level > low_limit or level < -0.1
        let failures = failures + 1
        echo "fail: $name after $step expected low"
      end
    end

    * check that a held enable did not move since the previous step
    if step_index > 0 and name_index > 1
      if expect[entry - 7] = expected
        if expected = 1
          let deviation = vecmax((vsupply - v($name)) * glitch_window)
        else
          let deviation = vecmax(v($name) * glitch_window)
        end
        if deviation > worst_glitch
          let worst_glitch = deviation
        end
      end
    end
    let name_index = name_index + 1
  end

  if step_index > 0
    echo "glitch_$step = $&worst_glitch"
    if worst_glitch > low_limit
      let failures = failures + 1
      echo "fail: a held enable moved by more than 10% of vdd before $step"
    end
  end
  let step_index = step_index + 1
end

echo "failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
