# OCAB datasheet

OCAB is a fully differential 12 kHz bandpass and lowpass filter with a Q of 10 for knock-sensor channels, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over -40 to 125 C on a 5 uA bias current. It is a Tow-Thomas biquad whose two integrators use a two-stage op-amp with a free class-AB output, the output PMOS being driven through a floating battery. A 4-bit capacitor bank in each integrator trims the centre frequency, and a serial test register routes the filter's nodes onto an analog test bus or lets a tester inject a stimulus.

## Operating conditions

| Corner | Process | Supply | Temperature | rhigh and cap_cmim |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | worst case (high R, high C) |
| fast | ff | 1.32 V | 125 C | best case (low R, low C) |

Every bench drives the input from a 1 kOhm differential source (500 Ohm on each pin) at a 0.6 V common mode, loads each output pin with 2 pF and each bus wire with 10 pF, and takes a 5 uA bias current. Digital pins are driven through 1 kOhm with 1 ns edges and carry 0.5 pF of pad capacitance. Filter figures are taken at the trim pair that the search picks at each corner.

## Where the figures come from

Every figure below was printed by one run of .ci/run on a fresh clone of commit 77868db on 2026-12-24 (1934 s on 8 cores), unless its row names another run. Every figure outside the gain section is taken at the 0 dB gain step. The sources are:

| Source | What is simulated |
|---|---|
| transistors | ngspice, both op-amps and the four trim banks as the capacitance extractions of the drawn ocab_opamp and ocab_capbank, the bias cell, resistor array, test mux, output clamps and gain cell as schematics with junction areas (the bias cell, test mux and gain cell also with estimated wire loads), the register as its synthesised kit cells where it acts |
| model | the real-number SystemVerilog model in Icarus, its parameters taken from block runs of the transistors at the same corner, compared with the transistors |
| logic | the test register in Icarus, as RTL and as its synthesised cells |
| flow | the register routed by the kit's stock OpenROAD flow and timed by OpenSTA |

signoff labels the rows of signoff/ocab.toml "on the schematic" because some blocks stay schematics. Each run folder's cells.spice shows the extracted op-amp and bank. The resistor array is drawn (11108 um2) and signs off alone, but the filter keeps its schematic, because signoff's extraction leaves each resistor body as a floating net (signoff/pending). Its own figures are in doc/design-notes.md.

## Response

| Parameter | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Trim pair picked (trim1, trim2) | | (4,4) | (0,0) | (14,13) |
| Centre frequency f0 | 11.52 to 12.48 kHz | 12.17 kHz | 12.34 kHz | 11.97 kHz |
| Q | 8.5 to 11.5 | 9.68 | 9.81 | 9.74 |
| Bandpass gain at its peak | -1.5 to 1.5 dB | -0.27 dB | -0.15 dB | -0.43 dB |

![Bandpass and lowpass responses at the picked trim pair of each corner](bandpass.png)

The bandpass output peaks at f0 and inverts there. The lowpass output follows the input at DC with a gain of R3/R1 (-20 dB), and the resonance raises it to about 0 dB at f0, so a tone at f0 appears on both outputs at about the same level.

## Trim

Each bank holds C0 plus a binary set of units, C(k) = C0 + k Cu with C0 = 0.59 Cn and Cu = 0.092 Cn as drawn (the extracted bank reads C0 = 0.61 Cn at typical, because its tracks cross the units), where Cn is 15 pF. trim1 sets the first integrator's bank and trim2 the second's, bit 3 first. Search the pairs (k, k), (k, k+1) and (k+1, k) for the f0 nearest 12 kHz, and take the one with Q nearer 10 when two lie within 0.1%. The walk holds 46 pairs. The benches sweep fewer: f0 falls with the sum of the two codes, since each pair of one sum holds at least the capacitance of every pair of the sum below in both banks, so the walk's two ends predict the sum, the pairs of that sum and of the sums beside it are swept, and further sums are added until the highest and lowest f0 swept lie further from 12 kHz than the best pair and outside its 0.1% tie window. That picks the walk's pair from 4 to 7 sweeps at the three corners of the CI run named above, and from 5 or 6 on the recorded walks of the three corners, the six crossings and 11 mismatch samples in tests/test_trim_search.py, made before the bank was drawn; where a pair's peak lies outside the sweep, or f0 does not fall with the code sum, the bench sweeps the whole walk.

A pair holds f0 only near the temperature at which it was picked, because f0 rises as rhigh warms, so pick the pair again when the temperature changes: a pair picked at 27 C misses the 4% window at -40 C and at 125 C.

![Model f0 at every trim pair of each corner](model_f0_map.png)

The map gives the model's f0 at all 256 pairs of each corner, with the 11.52 and 12.48 kHz limits drawn white and 12 kHz red. A band of pairs meets the row at every corner, and the search's pair sits on it. The model's parameters come from block runs at each corner, so the map shows the trim range that the rhigh and cap_cmim spread leaves (make model-map on commit 5c8ac16).

## Gain steps

gain1 and gain0 set the bandpass peak gain in four steps 6 dB apart. Each step adds rhigh branches of R1, R1/2 and R1/4 in parallel with R1 (cell ocab_gain), each through a transmission gate at op-amp 1's summing node, so the input conductance is 1, 2, 4 and 8 times R1's. The lowpass follows the bandpass, and f0 and Q stay as trimmed at the 0 dB step, so trim once at 0 dB. Every specification row holds at the 0 dB step (code 00).

| Code (gain1, gain0) | Nominal step | Input resistance on each pin |
|---|---|---|
| 00 | 0 dB | 8.84 MOhm |
| 01 | +6 dB | 4.42 MOhm |
| 10 | +12 dB | 2.21 MOhm |
| 11 | +18 dB | 1.10 MOhm |

| Parameter | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Peak gain, 0 dB step | | -0.27 dB | -0.15 dB | -0.43 dB |
| Peak gain, +6 dB step | | 5.74 dB | 5.87 dB | 5.57 dB |
| Peak gain, +12 dB step | | 11.73 dB | 11.87 dB | 11.54 dB |
| Peak gain, +18 dB step | | 17.71 dB | 17.86 dB | 17.46 dB |
| Each step above the 0 dB step, less its multiple of 6 dB, furthest (gain_step) | -0.5 to 0.5 dB | -0.020 dB | +0.023 dB | -0.114 dB |
| Q at the 0, +6, +12, +18 dB steps | | 9.68, 9.68, 9.66, 9.63 | 9.81, 9.81, 9.80, 9.78 | 9.74, 9.72, 9.67, 9.58 |
| Q nearest a limit (gain_q) | 8.5 to 11.5 | 9.63 | 9.78 | 9.58 |
| f0 at the +18 dB step against the 0 dB step | | -0.075% | -0.079% | -0.113% |
| THD, 0.5 Vpp differential output at f0, +18 dB step (gain_thd) | at most -55 dB | -108.2 dB | -98.1 dB | -104.9 dB |

These come from the gain bench, which trims once at the 0 dB step and then sweeps the bandpass at each step at that trim pair, and from the gain_thd bench, whose record moved by less than 0.1% between its last two windows, in the CI run named above. The worst step lies at the fast corner, 0.386 dB inside its limit.

![Bandpass response at each gain step at typical](gain_steps.png)

The steps stay within 0.5 dB of their nominal multiples of 6 dB at every corner. Each step's Q falls slightly with the step, because op-amp 1's finite gain acts on the larger input conductance. The switches take at most 0.008 dB of any step at typical and 0.029 dB at the slow corner (benches/blocks/gain_ron.sp, 2.9 kOhm per switch in `make blocks` at typical and 11.1 kOhm by hand with the kit's slow sections on commit 42937e2, against 2.21 MOhm for the smallest branch). An off branch keeps its DC path through its string to the input.

### Input common-mode range

The summing node of op-amp 1 takes a larger share of the input's common-mode offset at the higher steps, a twelfth at 0 dB and 0.42 at +18 dB. The table gives each step's input common-mode range, over which its peak gain stays within 0.1 dB of its value at 0.6 V, from a sweep of 0.2 to 0.9 V in 50 mV steps, and the summing node's level with the input at 0.7 V. Every step keeps the whole sweep at every corner, so the specification's input range of 0.3 to 0.7 V holds at every step.

| Step | Input range, every corner | Summing node at 0.7 V input, typical | Slow | Fast |
|---|---|---|---|---|
| 0 dB | 0.2 to 0.9 V | 0.413 V | 0.382 V | 0.444 V |
| +6 dB | 0.2 to 0.9 V | 0.435 V | 0.407 V | 0.464 V |
| +12 dB | 0.2 to 0.9 V | 0.470 V | 0.446 V | 0.495 V |
| +18 dB | 0.2 to 0.9 V | 0.519 V | 0.499 V | 0.538 V |

At +18 dB with the input at 0.7 V the THD for a 0.5 Vpp output tone at f0 is -91.8 dB at the slow corner. These figures come from `make gain-steps` on commit 08fbe10, and the THD from the gain_thd bench with OCAB_INPUT_CM=0.7 on the same commit.

### Noise and stability at each step

| Step | Output noise, 10 to 14 kHz | Peak gain | Input-referred noise |
|---|---|---|---|
| 0 dB | 125.9 uV rms | -0.27 dB | 129.9 uV rms |
| +6 dB | 128.9 uV rms | +5.74 dB | 66.6 uV rms |
| +12 dB | 135.0 uV rms | +11.73 dB | 35.0 uV rms |
| +18 dB | 147.2 uV rms | +17.71 dB | 19.2 uV rms |

The noise is estimated from .noise at typical at each step's own trim pair, and referred to the input through the step's peak gain. The output noise rises with the step because the input branches add their own noise and raise op-amp 1's noise gain. The stretch row of 150 uV rms applies at the 0 dB step.

| Loop at the +18 dB step | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Phase margin, op-amp 1 differential loop | at least 55 deg | 77.4 deg | 90.8 deg | 69.9 deg |
| Phase margin, op-amp 1 CMFB loop | at least 45 deg | 64.1 deg | 70.8 deg | 65.9 deg |
| Phase margin, op-amp 2 differential loop | at least 55 deg | 77.8 deg | 91.0 deg | 69.3 deg |

At the frequencies where the loops cross unity, the integrating capacitor sets op-amp 1's feedback and the input branches barely load it, so the margins move by less than half a degree from the 0 dB step. As at the 0 dB step, each op-amp's own tap is on the bus. Both tables come from `make gain-steps` on commit 08fbe10.

## Test bus and injection

| Port | Direction | Use |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| tclk, tcs_n, tdi | in | serial port |
| tdo | out | last stage of the shift register |

Bits shift in on rising tclk while tcs_n is low, bit 2 first, and take effect on the rising edge of tcs_n. Move tcs_n only while tclk is low, with tclk at up to 10 MHz.

| Bit | Name | Effect |
|---|---|---|
| 1:0 | sel | 00 bus open, 01 lowpass, 10 bandpass, 11 first op-amp output |
| 2 | inject | the bus drives the filter input, the input pins are disconnected and all taps open |

A frame of fewer than three bits leaves the word as it was. A longer frame keeps its last three bits, so registers can be chained through tdo. A reset clears the word to 000, and the rest of a frame that a reset cut, or a frame already open when rst_n rises, is ignored. The register loads again from the next falling edge of tcs_n. Write 000 before you change between a tap and injection. The tap drivers open a path faster than they close one, so the bus is never shorted across two nodes.

Select 10 taps the bandpass at its output port and 11 taps the first op-amp's output terminal, which is the same node in this topology, so that a tester can tell the route from the amplifier. Each tap is a transmission gate in series with 100 kOhm.

| Parameter | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| 12 kHz through the whole chip onto the bus, bandpass selected | -4.3 to 1.5 dB | -0.59 dB | -1.27 dB | -0.44 dB | transistors |
| Taps against their nodes, gain | -0.5 to 0.5 dB | -0.03 dB | -0.07 dB | -0.01 dB | transistors |
| Taps against their nodes, phase | -10 to 10 deg | -4.7 deg | -7.0 deg | -2.9 deg | transistors |
| Injection against the input pins, gain | -1 to 1 dB | -0.01 dB | -0.01 dB | -0.03 dB | transistors |
| Injection against the input pins, phase | -10 to 10 deg | 0.10 deg | 0.03 deg | 0.25 deg | transistors |
| Logic bench failures | 0 | 0 (no corner) | | | logic |

The logic bench writes all eight words after 000 and checks the enables, the bus and the filter input around the model for each. It also covers the taps in turn, injection between two writes of 000, short frames, a frame without clocks, a four-bit frame, tdo, and resets inside and before a frame and at the end of reset. It runs on the RTL and on the synthesised cells.

## Start-up, reset and power-down

Hold rst_n low until vdd has settled. While rst_n is low, init resets both integrators, with a switch from each op-amp output to the opposite summing node, and ties each battery to the PMOS bias line. Every op-amp then sits in unity-gain feedback with its common-mode loop running, so the filter starts from a known state, and nothing steps at the release. Both loops of each op-amp are stable in this configuration too. The loop bench measures them with init high and the bus open, and the least margins are 67.4 deg differential and 57.4 deg CMFB, at the fast corner (rows pm_op1_reset to pm_cmfb2_reset below).

You may release rst_n, start the bias current and release pd in any order. The bias cell holds init high inside the IP while ibias is absent, rst_n is low or pd is high, and for a further hold time after the last of these ends, so each battery is set from a settled PMOS bias line. A current comparator on the bias mirror senses ibias. The hold is timed by a capacitor that a copy of ibias discharges, so a reference that is still rising stretches it. Your reference must rise from 0 to 5 uA within 750 us. At the slow corner a linear ramp of 766 us still meets the row (0.812) and one of 800 us misses it (0.798), from `make ramp-limit` on commit f75147e. If ibias later falls below the hold threshold, init is asserted again, and the hold runs again once the bias returns. With no bias the cell ties vbn to vss and vbp to vdd, so every op-amp is off and no bias node floats.

| Parameter | Typical | Slow | Fast | Source |
|---|---|---|---|---|
| ibias that releases the hold | 1.83 uA | 2.10 uA | 1.15 uA | transistors, bias cell |
| ibias below which the hold returns | 0.79 uA | 0.68 uA | 0.78 uA | transistors, bias cell |
| Hold time after the last release | 158 us | 211 us | 158 us | transistors, bias cell |

The bias cell's figures come from benches/blocks/bias_op.sp, through `make blocks` at typical and by hand with the kit's slow and fast sections, on commit 6ed7a42. The threshold follows the supply, because the comparator's reference is a PMOS whose gate is on vss.

The power_order bench starts the whole chip from a 10 us supply ramp in five orders, with the reference fed from a supply of its own and 0.5 pF on the bias pin. It reads each output PMOS over 0.8 to 1 ms after the order's last event against its value with the battery held, from a window whose halves agree within 0.5%, and it fails if init is released before that last event. The table gives the ratio furthest from 1 and, in brackets, when init was released after the event the hold runs from.

| Order | From | Typical | Slow | Fast |
|---|---|---|---|---|
| ibias 2.2 uA at 6 us and 5 uA at 30 us, during the supply ramp, rst_n released at 20 us | rst_n | 0.9995 (162 us) | 0.9934 (216 us) | 0.9997 (162 us) |
| rst_n released at 100 us, ibias ramping from 0 to 5 uA over 200 to 400 us | the ramp start | 0.9995 (262 us) | 0.9933 (323 us) | 0.9997 (250 us) |
| rst_n released at 100 us, ibias stepping to 5 uA at 300 us (iq_branch_bias_late) | the bias | 0.9995 (158 us) | 0.9934 (211 us) | 0.9997 (158 us) |
| ibias present from the start, rst_n released at 100 us, ibias at 0 for 20 us at 600 us | the bias return | 0.9995 (157 us) | 0.9934 (210 us) | 0.9997 (157 us) |
| ibias present, rst_n released at 100 us, pd high from 600 to 900 us | the fall of pd | 0.9995 (157 us) | 0.9934 (210 us) | 0.9997 (157 us) |
| Worst over the orders (iq_branch_power_order, limit 0.8 to 1.25) | | 0.9995 | 0.9933 | 0.9997 |

These figures come from the CI run named above. The ratio agrees between the orders at each corner within 0.0002, because the hold lets every order settle to the held operating point.

| Parameter | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| Output common-mode error after power-up | at most 50 mV | 3.5 mV | 8.5 mV | 2.2 mV | transistors |
| Quiescent current held by the battery (iq_hold) | 0.8 to 1.25 | 0.997 | 0.950 | 1.022 | transistors |
| Each output PMOS against its held value (iq_branch) | 0.8 to 1.25 | 1.000 | 0.879 | 1.000 | transistors |
| iq_branch over 5 mismatch samples | 0.8 to 1.25 |  | 0.876 to 0.879 |  | transistors |
| Recovery from a latched start, common-mode error | at most 50 mV | 3.5 mV | 8.5 mV | 2.2 mV | transistors |
| Outputs unknown after reset, Icarus | 0 | 0 (no corner) | | | logic |

![Supply current and output common mode through power-up and the overload burst](startup.png)

Power-up at typical: vdd ramps in 10 us, rst_n is released at 100 us and the bandpass is routed onto the bus, and a 2 Vpp differential burst at f0 runs from 0.5 to 1.5 ms. While rst_n is low the common mode already sits at 0.32 vdd. The burst pushes each pin towards vdd, which lifts the output common mode, and both settle again within 0.5 ms of its end.

The recovery row starts the chip with the outputs and summing nodes held at vdd in the operating point and rst_n already low, so init meets that latched state when the transient starts. The bench fails unless both output common modes read within 50 mV of vdd there, and it reads the common mode over 0.8 to 1 ms, after rst_n rises at 20 us. The latched state is no solution of the circuit. Without a pulse the outputs leave vdd within 1 ns at every corner, but the batteries are left up to 120 mV (typical) and 280 mV (slow) below vbp, while the common mode stays within 31 mV of 0.32 vdd. These figures come from `make recover-hold` at each corner on commit e1747ba (doc/design-notes.md). With the pulse every battery ends within 0.4 mV of vbp (recover_battery in the CI run named above).

Pulse rst_n again after any supply step, because at -40 C the floating battery takes seconds to follow the supply. `make supply-step` at the slow corner shows each output PMOS at 4.8 times its design current after rst_n was released at 0.97 V in the ramp, at 7.5 times after a 0.12 V step up and at 0.29 times after a 0.12 V step down, and one 20 us pulse of rst_n brings every branch back to within 0.4% (doc/design-notes.md, commit 69dde7a). A drift of 20 mV either way moves the output stage by 0.84 to 1.17 and needs no pulse. The reset test runs the register in Icarus with every input unknown until rst_n falls and with tclk unknown and floating during reset, and finds every output known after reset.

### Power-down

Drive pd high to put the filter into standby. The bias mirrors, both op-amps with their CMFB, the vcm divider and the hold then carry no current from vdd. The four output pins sit at vss, held by a clamp on each, and the register keeps its word, so you need not write it again. The ibias pin keeps sinking the reference current to vss at about 4 mV, so you can leave your reference on, and its current then comes from the reference's own supply. Each input pin sees the gain step's input resistance (8.84 MOhm at 0 dB, 1.10 MOhm at +18 dB) to vss, because init ties each summing node to a clamped output. Release pd to wake the filter. The hold then runs as for a bias that arrives.

| Parameter | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| Current into vdd in power-down, reference on (pd_current) | at most 1 uA at typical | 18 nA | 1.14 nA | 2.07 uA | transistors |
| Highest output pin in power-down | | 0.047 mV | 0.038 mV | 0.161 mV | transistors |
| Output common-mode error 1 ms after pd falls (pd_wake) | at most 50 mV | 3.45 mV | 8.49 mV | 2.23 mV | transistors |
| init released after pd falls | | 157 us | 210 us | 157 us | transistors |

These come from case power_down of the power_order bench in the CI run named above. The current into vdd is leakage, so it grows about a hundredfold from the typical corner to the fast corner at 125 C. The row holds it to 1 uA at typical only.

## Performance at every corner

The last column gives the figure nearest to a limit, its corner and its distance to that limit. The loop bench takes the four phase margins of the integrating loops with each op-amp's own tap selected onto the 10 pF bus, the op-amp 1 output tap for op-amp 1 and the lowpass tap for op-amp 2, whose 100 kOhm and the bus damp the output, so their figures and worst corners are those of that state. With the bus open, as after reset (word 000), these margins are lower; the bench does not measure that state. Every row of the specification is met. doc/results.md holds the same rows as scripts/datasheet_table.py generates them from the run.

| Parameter | Limit | Typical | Slow | Fast | Worst, margin | Source |
|---|---|---|---|---|---|---|
| Centre frequency f0 at the picked trim pair | 11.52 to 12.48 kHz | 12.17 kHz | 12.34 kHz | 11.97 kHz | slow, 0.1446 kHz | transistors |
| Q | 8.5 to 11.5 | 9.685 | 9.814 | 9.740 | typical, 1.185 | transistors |
| Bandpass gain at its peak | -1.5 to 1.5 dB | -0.2726 dB | -0.1482 dB | -0.4285 dB | fast, 1.071 dB | transistors |
| Q over 30 mismatch samples | 8 to 12 |  | 9.755 to 9.862 |  | slow sample 8, 1.755 | transistors |
| Phase margin, op-amp 1 differential loop | at least 55 deg | 77.44 deg | 90.66 deg | 69.47 deg | fast, 14.47 deg | transistors |
| Phase margin, op-amp 2 differential loop | at least 55 deg | 77.63 deg | 90.76 deg | 69.23 deg | fast, 14.23 deg | transistors |
| Phase margin, op-amp 1 CMFB loop | at least 45 deg | 64.43 deg | 71.56 deg | 65.65 deg | typical, 19.43 deg | transistors |
| Phase margin, op-amp 2 CMFB loop | at least 45 deg | 64.73 deg | 71.92 deg | 65.47 deg | typical, 19.73 deg | transistors |
| Phase margin, drawn op-amp (ocab_opamp configuration) | at least 55 deg | 80.19 deg | 93.79 deg | 71.05 deg | fast, 16.05 deg | transistors, extracted layout |
| THD, 0.5 Vpp differential at f0 | at most -55 dB | -115.6 dB | -100.7 dB | -107.1 dB | slow, 45.69 dB | transistors |
| IM3, two tones of 0.25 Vpp at 11.6 and 12.4 kHz (stretch) | at most -60 dBc | -97.45 dBc |  |  | typical, 37.45 dBc | transistors |
| Output noise, 10 to 14 kHz (stretch) | at most 150 uV rms | 125.9 uV rms |  |  | typical, 24.12 uV rms | transistors |
| Supply current, idle | at most 80 uA | 50.72 uA |  |  | typical, 29.28 uA | transistors |
| Output common-mode error after power-up | at most 50 mV | 3.452 mV | 8.477 mV | 2.227 mV | slow, 41.52 mV | transistors |
| Quiescent current held by the battery (iq_hold) | 0.8 to 1.25 | 0.9968 | 0.9497 | 1.022 | slow, 0.1497 | transistors |
| 12 kHz through the whole chip onto the bus | -4.3 to 1.5 dB | -0.5831 dB | -1.267 dB | -0.4381 dB | fast, 1.938 dB | transistors |
| Model f0 against the transistors | at most 2 % | 0.2021 % | 0.1193 % | 0.5515 % | fast, 1.449 % | model against transistors |
| Logic bench failures | at most 0 | 0 |  |  | no corner, 0 | logic simulation of the register |
| Outputs unknown after reset | at most 0 | 0 |  |  | no corner, 0 | logic simulation of the register |
| Setup slack, slow cells, 5% derate | at least 0 ns | 8.937 ns |  |  | no corner, 8.937 ns | layout flow of the register |
| Hold slack, slow cells, 5% derate | at least 0 ns | 0.4073 ns |  |  | no corner, 0.4073 ns | layout flow of the register |
| Setup slack, fast cells, 5% derate | at least 0 ns | 9.557 ns |  |  | no corner, 9.557 ns | layout flow of the register |
| Hold slack, fast cells, 5% derate | at least 0 ns | 0.1415 ns |  |  | no corner, 0.1415 ns | layout flow of the register |
| Detailed-routing violations | at most 0 | 0 |  |  | no corner, 0 | layout flow of the register |
| Each output PMOS against its held value (iq_branch, project row) | 0.8 to 1.25 | 0.9995 | 0.8792 | 0.9997 | slow, 0.07922 | transistors |
| iq_branch over 5 mismatch samples (project row) | 0.8 to 1.25 |  | 0.8763 to 0.8788 |  | slow sample 4, 0.07633 | transistors |
| Each output PMOS 1 ms after a late bias (iq_branch_bias_late, project row) | 0.8 to 1.25 | 0.9995 | 0.9934 | 0.9997 | slow, 0.1934 | transistors |
| Each output PMOS 1 ms after the last event of every power-up order (iq_branch_power_order, project row) | 0.8 to 1.25 | 0.9995 | 0.9933 | 0.9997 | slow, 0.1933 | transistors |
| Current into vdd in power-down (pd_current, project row) | at most 1 uA | 0.01771 uA |  |  | typical, 0.9823 uA | transistors |
| Output common-mode error 1 ms after pd falls (pd_wake, project row) | at most 50 mV | 3.452 mV | 8.492 mV | 2.227 mV | slow, 41.51 mV | transistors |
| Recovery from a latched start (project row) | at most 50 mV | 3.452 mV | 8.492 mV | 2.227 mV | slow, 41.51 mV | transistors |
| Battery furthest from vbp after the recovery pulse (recover_battery, project row) | -20 to 20 mV | 0.02711 mV | 0.3303 mV | 0.0001156 mV | slow, 19.67 mV | transistors |
| Taps against their nodes, gain (project row) | -0.5 to 0.5 dB | -0.02880 dB | -0.06658 dB | -0.01169 dB | slow, 0.4334 dB | transistors |
| Taps against their nodes, phase (project row) | -10 to 10 deg | -4.657 deg | -7.015 deg | -2.864 deg | slow, 2.985 deg | transistors |
| Injection against the input pins, gain (project row) | -1 to 1 dB | -0.01500 dB | -0.01671 dB | -0.03178 dB | fast, 0.9682 dB | transistors |
| Injection against the input pins, phase (project row) | -10 to 10 deg | 0.1039 deg | 0.02867 deg | 0.2535 deg | fast, 9.746 deg | transistors |
| Model Q against the transistors (project row) | at most 5 % | 0.7682 % | 1.470 % | 1.614 % | fast, 3.386 % | model against transistors |
| Model peak gain at each gain step against the transistors (model_gain, project row) | -0.2 to 0.2 dB | -0.07572 dB |  |  | typical, 0.1243 dB | model against transistors |
| Supply rejection at f0 without mismatch (psrr, project row) | at least 70 dB | 93.48 dB | 89.09 dB | 95.22 dB | slow, 19.09 dB | transistors |
| Supply rejection at f0 over 5 mismatch samples (psrr_mismatch, project row) | at least 40 dB |  | 54.05 to 74.60 dB |  | slow sample 2, 14.05 dB | transistors |
| Each gain step against its multiple of 6 dB (gain_step, project row) | -0.5 to 0.5 dB | -0.02015 dB | 0.02289 dB | -0.1140 dB | fast, 0.3860 dB | transistors |
| Q at each gain step (gain_q, project row) | 8.5 to 11.5 | 9.625 | 9.780 | 9.584 | fast, 1.084 | transistors |
| THD at the +18 dB step, 0.5 Vpp differential output at f0 (gain_thd, project row) | at most -55 dB | -108.2 dB | -98.09 dB | -104.9 dB | slow, 43.09 dB | transistors |
| Phase margin with init high, op-amp 1 differential loop (pm_op1_reset, project row) | at least 55 deg | 79.67 deg | 93.80 deg | 67.91 deg | fast, 12.91 deg | transistors |
| Phase margin with init high, op-amp 2 differential loop (pm_op2_reset, project row) | at least 55 deg | 79.66 deg | 93.84 deg | 67.43 deg | fast, 12.43 deg | transistors |
| Phase margin with init high, op-amp 1 CMFB loop (pm_cmfb1_reset, project row) | at least 45 deg | 66.54 deg | 76.83 deg | 57.89 deg | fast, 12.89 deg | transistors |
| Phase margin with init high, op-amp 2 CMFB loop (pm_cmfb2_reset, project row) | at least 45 deg | 66.48 deg | 77.03 deg | 57.44 deg | fast, 12.44 deg | transistors |

The IM3 and noise rows are stretch rows and are simulated at typical only. Noise is an estimate from .noise, because ngspice's devices are silent in transient. The supply current, the first whole-chip row and the power-down current are set at typical alone, and the logic and flow rows have no corner, so their figure stands in the typical column. The power-down current is also given at the other corners under Power-down above. Every THD and IM3 figure comes from a record whose tones moved by less than 0.1% between its last two windows, and every whole-chip figure from one whose tones moved by less than 0.5%. The idle figures of the start-up run come from a window whose two halves agree within 0.5% in current and 1 mV in common mode, and the recovery figure from one whose halves agree within 1 mV. Each power-up order is read from a window whose halves agree within 0.5% in each output PMOS, the power-down current from one whose halves agree within 2% or 1 nA, and the wake error from one whose halves agree within 1 mV. The rows marked project row are the project's own, added by the reviews and with the gain steps. The gain rows are taken at the trim pair of the 0 dB step.

## The model

rtl/ocab_model.sv is a timed real-number model of the filter. Two integrators in state-variable form are stepped every 100 ns, with the bandpass and lowpass outputs clipped at the op-amp's output limit. It carries f0, Q, the peak gain, the lowpass gain and the output limits as parameters, and it routes the bus and the injection as the register's enables say. The model bench (benches/model.py) takes the parameters at each corner from block runs of the transistors. The banks are run at the corner's trim pair and the resistors at 12 kHz. The op-amp is swept open loop at the operating point that each integrator's op-amp has in the trimmed filter, and it gives its differential output limit. f0 is 1/(2 pi sqrt(R3 R4 C1 C2)). Q is set by R2 and C1, and each op-amp moves it through 1/A at f0, written a + j b, in proportion to the conductance on its summing node, as 1/Q = 1/Q0 + a1 (G1 + G2 + G3)/(w0 C1) - b1 + a2 G4/(w0 C2) - b2, where G = 1/R. The bench then measures the model's f0 and Q from its response to 31 stepped tones in Icarus and compares them with the transistors' at the same pair.

| Parameter | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Model f0 | | 12.198 kHz | 12.350 kHz | 12.036 kHz |
| Transistors' f0 | | 12.174 kHz | 12.335 kHz | 11.970 kHz |
| f0 error | at most 2% | 0.20% | 0.12% | 0.55% |
| Model Q | | 9.61 | 9.67 | 9.58 |
| Transistors' Q | | 9.68 | 9.81 | 9.74 |
| Q error (project row) | at most 5% | 0.77% | 1.47% | 1.61% |
| Model peak gain at the 0, +6, +12, +18 dB steps | | -0.35, 5.66, 11.66, 17.64 dB | -0.30, 5.71, 11.72, 17.70 dB | -0.57, 5.42, 11.40, 17.32 dB |
| Model against the transistors, furthest step (model_gain at typical) | -0.2 to 0.2 dB | -0.076 dB | -0.159 dB | -0.144 dB |

These figures come from the model bench of the CI run named above. The model reads Q 0.8 to 1.6% low, and its peak gain 0.06 to 0.16 dB low at every step. The open-loop bench overstates op-amp 1's loss in the filter: from the 0 dB to the +18 dB step the transistors lose 0.6% of Q at typical and 0.3% at slow, against the model's 0.8% and 0.7% (doc/design-notes.md). The model_gain row holds the typical corner, where system simulations use the model. It used to take the op-amps' loss from their gain at 1 Hz, where the battery does not yet couple the output PMOS and the op-amp works in class A (a gain of 420 at typical, against 450 at -57.5 degrees at f0). That counted the loss about twice over and read Q 2.3% low at typical and 3.6% at slow. The phase lag term was not the cause, because it raises Q. At the fast corner the battery's high-pass corner lies above f0, so the gain at 1 Hz gave about the right loss, but the old lag term, taken from the unity-gain frequency, overstated the lag at f0 by a fifth. That raised the model's Q and gave 0.2% there. The remaining difference was not traced. Use the model for records too long for the transistors, such as the trim map above, and for the logic bench.

The model takes the gain step as gain[1:0]. Step k multiplies its bandpass input coefficient, PEAK_GAIN/Q, by INPUT_STEPk, the 0 dB step's R1 over the step's, read from a block run of the resistor array with the gain cell and its switches, and it adds (INPUT_STEPk - 1) |PEAK_GAIN|/Q LOSS1 to 1/Q, where LOSS1 is a1. The lowpass follows the step. An unknown gain code gives no input.

The model also follows the init hold of the bias cell, through two inputs and a parameter.

| Name | Kind | Use |
|---|---|---|
| pd | input | power-down, active high |
| bias_ok | input | bias current present, active high |
| HOLD_NS | real parameter | hold time after the last release, in ns |

Both integrators are held at zero while init or pd is high or bias_ok is low, and for HOLD_NS after the last of them is released. A request that comes during the hold restarts the timer from its own release. vbp, vlp and vop1 read 0 V from the moment pd rises, because both pins of each pair sit at vss in power-down, and the register keeps its word. The model acts on its 100 ns step, so a hold clears the states at the first step after its request and frees them at the first step after its time has run. HOLD_NS defaults to 157.7 us, the bias cell's hold at typical from its block testbench (release_delay_us of benches/blocks/bias_op.sp in `make blocks`, commit 31414f4). The logic bench checks both edges of each window, taken from the model's HOLD_NS, for a bias that arrives 40 us after the release of rst_n, a 20 us bias dropout, a reset pulse halfway through a running hold and a 30 us power-down, with a 12 kHz tone on the pins.

## The register's implementation

rtl/ocab_testreg.sv is synthesised onto the kit's standard cells by Yosys for the whole-chip benches, and taken through the kit's stock OpenROAD flow by flow/run_flow.sh (`make flow`). tcs_n is constrained as a clock whose edges come on tclk's falling edges, so the shift-to-load paths and the load-to-shift path each get half a tclk period, and the enables must follow tcs_n within 20 ns. OpenSTA times the routed register one corner at a time with a 5% derate and parasitics from the flow's extraction.

| Parameter | Limit | Slow (ss, 1.08 V, 125 C) | Fast (ff, 1.32 V, -40 C) |
|---|---|---|---|
| Setup slack at 10 MHz | at least 0 ns | 8.94 ns | 9.56 ns |
| Hold slack | at least 0 ns | 0.41 ns | 0.14 ns |
| Detailed-routing violations | 0 | 0 | |

## The op-amp

![ocab_opamp schematic](ocab_opamp_schematic.png)

The input pair (M1, M2) runs in weak inversion on a 6 uA tail. Each first-stage output drives the output NMOS directly and the output PMOS through a 1.85 pF cap_cmim battery (CBA, CBB), whose DC level is set by a cut-off diode-connected PMOS (MDA, MDB) to vbp. MSA and MSB tie each battery to vbp while init is high, and MR1 and MR3 then reset the integrator. MSA and MSB are 2 um long, so that while init is high the battery does not load the first-stage output at the loop's crossover. Miller capacitors with nulling resistors compensate each half.

![ocab_cmfb schematic](ocab_cmfb_schematic.png)

The CMFB senses outp and outn, compares their mean with vcm and steers the first-stage loads through cmc. Both drawings were exported from xschem by scripts/export_schematics.sh (`make schematic-plots`).

![Loop gain of both op-amps' differential and CMFB loops, each op-amp's own tap on the bus, at the corner with the least margin](loop_gain.png)

The return ratio of each op-amp's differential loop and CMFB loop from the loop bench's Tian probes, with the op-amp's own tap selected onto the bus, at the corner whose margin to its limit is least. That is the fast corner, where op-amp 2's differential loop keeps 69.2 deg at 3.79 MHz against the 55 deg limit. The CMFB loops cross unity near 2.0 MHz with 65 deg. The two op-amps' curves nearly coincide.

The battery couples the first-stage output onto the output PMOS gate above a high-pass corner set by the cut-off diode's conductance. At 12 kHz the coupling reads 0.90 at typical (benches/blocks/opamp_ol.sp, schematic op-amp) and 0.87 to 0.89 at the -40 C crossings, so the output stage works in class AB there. At 125 C the diode conducts so well that the coupling falls to 0.013 and 0.016 at the fast crossings and 0.22 at the slow one (doc/crossings.md). The output stage then works in class A at f0, and its quiescent current holds (iq_hold 1.024 at fast).

![Spectrum of the bandpass output at the corner with the worst THD](thd_spectrum.png)

The bandpass output of the THD bench at the corner with the worst THD, which is the slow corner at -100.7 dB. The spectrum is taken over the last 10 periods of the 0.5 Vpp differential tone at f0, as the bench takes it, and the third harmonic dominates, about 11 dB above the second.

![Layout of ocab_opamp with its CMFB](ocab_opamp_layout.png)

The drawn op-amp with its CMFB. The upper view shows the whole cell with its ports, the batteries CBA and CBB and the Miller capacitors CC1 and CC2. The frame marks the part that the lower view enlarges. There the A half on the left is the mirror image of the B half on the right, and the shared devices sit on the axis between them: the CMFB pairs, the tail row, the input quad, the first-stage loads, the CMFB diodes and the init inverter.

![Layout of one trim bank](ocab_capbank_layout.png)

One of the four trim banks, 37026 um2 by LVS. The 30.28 um units of C0 and of the groups of 1, 2, 4 and 8 share one centroid in a 5 x 5 core, with C0's odd capacitor in one corner and a ring of dummy strips around the core. The TopMetal1 buses below the core lead to the switches, the off-unit shorts and the bit inverters. The bank's DNL is 0.080 to 0.097 of a unit at the three corners (benches/capbank.py, signoff/ocab_capbank.toml).

![Layout of the resistor array](ocab_resistors_layout.png)

The resistor array, 11108 um2 by LVS: 86 rhigh segments and four dummies in one row, the N half the mirror image of the P half, and the groups of each half interdigitated about one centre column. The lower view enlarges the top of the P half at its centre.

Because the halves match, a tone on vdd reaches the differential bandpass output only through mismatch. The psrr bench drives the tone through the supply source at the trimmed f0 and reads the output at the trim pair of each corner. Without mismatch it gives 89.1 dB of rejection at the worst corner (slow) against the project's 70 dB row, where the first drawn op-amp gave 50.6 dB at typical. Over 30 mismatch samples at typical the rejection spreads from 46.6 to 68.8 dB, with a mean of 54.4 dB and a standard deviation of 5.6 dB (`make psrr-mismatch` on commit 6ed7a42), so the rejection of a real chip is set by random mismatch and not by the drawing. Take that spread as the chip's supply rejection, and the psrr row without mismatch as a check that the drawn halves match. The psrr_mismatch row holds each of the slow corner's five mismatch samples in CI to at least 40 dB, which keeps a 1 mV supply tone at f0 below a tenth of the output noise (54.1 to 74.6 dB over the five samples in the CI run named above).

## Crossings of the corners

The specification's ranges also allow the slow process at 1.32 V, the fast process at 1.08 V, slow MOS with fast passives and the reverse, slow MOS hot and fast MOS cold. `make crossings` ran whole at those six corners on commit 44ce7a6, with the extracted op-amp and trim bank (doc/crossings.md, 78 runs in 32.0 minutes). The benches bias, capbank, loop, opamp_ol, power_order, psrr, resistors, startup, testmux, testreg, thd and trim ran at every crossing, and thd and trim with the input at 0.7 V at the three slow-MOS crossings. The chip, flow, im3, logic, model, noise and recover benches did not run there.

Every row of the filter was met at every crossing: f0 (11.72 to 12.34 kHz), Q, peak gain, the four phase margins with each op-amp's own tap on the bus (least 66.8 degrees differential and 53.9 degrees common mode, at slow MOS with fast passives), psrr (least 89.1 dB), THD, startup_cm, iq_hold, iq_branch, every power-up order (least 0.994) and the wake from power-down (least margin 41.5 mV). The bias cell's deck missed once, at fast MOS with slow passives, 1.32 V and 125 C, where the divider switch's leakage held vcm 10.2 mV up in power-down. The longer switch that repaired it was checked by the bias deck alone at all six crossings (doc/design-notes.md). The bank's switch-resistance rows did not run, because benches/blocks/capbank_ac.sp reads each switch by its device name, which the extraction renumbers. They were met at every crossing on commit 81445f7 with the schematic bank, before its PMOS shorts and switches were added. The op-amp's own rows are below.

The gain cell came after that run. The gain bench and the gain cell's deck (benches/blocks/gain_ron.sp) ran at the six crossings by `signoff sim crossings/ocab_crossings.toml` on commits 08fbe10 and 380360c, and met there (gain_step -0.153 to +0.021 dB, gain_q 9.46 to 10.19). At ss, 1.08 V, 125 C the trim search's operating point first failed with the gain cell in place, until the decks gave the far ends of the off branches a start point at the input level (doc/design-notes.md). The loop bench's rows with init high came after it too. They ran at the six crossings by `signoff sim crossings/ocab_crossings.toml loop` on commit f334c11 and met there (least 67.06 deg differential and 57.70 deg CMFB, at fast MOS, 1.08 V, 125 C). The whole crossings run was not repeated.

## Open items

The op-amp's open-loop unity-gain frequency falls to 3.79 to 4.02 MHz at the three 125 C crossings (doc/crossings.md, commit 44ce7a6) and 4.16 MHz at the fast corner (the model bench's block run), below the 5 MHz that the architecture budgets to keep the Q error from the op-amps' phase lag under 5%. Q stays between 9.69 and 10.20 there, so the filter keeps its response. The item stands in signoff/pending, with the bank's switch-resistance rows at the crossings.

signoff labels every row of signoff/ocab.toml "on the schematic", although every bench simulates the extracted op-amp. This stands in signoff/pending, and the sources above are read from each run's cells.spice.

## Plots

The response, gain-step, THD, loop gain and start-up plots were made by scripts/plot_datasheet.py (`make plots`) from the CI run named above, and the results table by scripts/datasheet_table.py (`make results`). The model map comes from scripts/plot_model_map.py (`make model-map`), the layout picture from scripts/plot_layout.py (`make layout-plot`), and the schematics from scripts/export_schematics.sh.
