# OCAB

OCAB is the knock-sensor channel filter of an automotive engine-management chip. It is a fully differential Tow-Thomas biquad on IHP SG13G2, built from sg13_lv MOS devices, rhigh resistors and cap_cmim capacitors only. It is centred at 12 kHz with a Q of 10 and 0 dB bandpass gain, and it has bandpass and lowpass outputs. It runs from 1.08 to 1.32 V over -40 to 125 C, and its bias current comes from outside.

Both integrators use a two-stage op-amp with a free class-AB output. The output PMOS gate is coupled to the NMOS gate through a floating battery, a small cap_cmim whose DC level is set by a cut-off diode-connected PMOS to the PMOS bias line. A 4-bit capacitor bank in each integrator trims out the spread of the rhigh resistors. A serial test register lets a production tester route the lowpass, the bandpass or the first op-amp's output onto an analog test bus, or inject its own stimulus at the filter input.

```
 inp,inn --[mux pass gate]--+--R1--------------------+--[ op-amp 1 ]--+---------------------> bpp,bpn
                            +--R1, R1/2, R1/4 --[sw]--+   C1 + bank 1  |
 gain1,gain0 --> [step decoder] -----------------^    |   R2 damping   +--R4--[ op-amp 2 ]--+--> lpp,lpn
                                                      |                       C2 + bank 2   |
                                                      +--R3 (crossed) <---------------------+
 tbusp,tbusn <--> [mux taps, each a gate and 100 kOhm: lp, bp, op-amp 1 output | inject]
 ibias, pd --> [bias, init hold, power-down] --> vbp, vcm, held init to both op-amps, sleep to the output clamps
 rst_n, tclk, tcs_n, tdi --> [test register] --> tap enables, inject, init to the hold
```

With R3 = R4 = R and C1 = C2 = C, f0 = 1/(2 pi R C), Q = R2/R and the peak gain is R2/R1 (Chapter 3: The TT2 structure, sections 3.1 and 3.3, of a thesis on tunable continuous-time filters, in Spanish). R is 884 kOhm, R1 is 8.84 MOhm and R2 is set 5% low at 8.40 MOhm, because the op-amps' phase lag raises Q.

## Results

All four configurations sign off (`SIGNOFF PASS`) in the CI run of commit 77868db below: signoff/ocab.toml for the filter, and signoff/ocab_opamp.toml, signoff/ocab_capbank.toml and signoff/ocab_resistors.toml for the drawn cells alone. The filter's figures come from the transistors, with both op-amps and the four trim banks simulated as the extractions of the drawn ocab_opamp and ocab_capbank, and the bias cell, resistor array, test mux, output clamps and gain cell as schematics with junction areas. The resistor array is drawn and signs off alone, but the filter keeps its schematic, because signoff's extraction leaves each resistor body as a floating net (signoff/pending). The model's rows compare the real-number model in Icarus with the transistors at the same corner and trim pair, the logic rows run the register in Icarus, and the flow rows time the routed register.

The LVS checks report these areas: ocab_opamp with its CMFB 9303 um2 (two in the filter), ocab_capbank 37026 um2 (four in the filter, against 20000 um2 each in the architecture's budget, because the capacitors alone take about 19700 um2) and ocab_resistors 11108 um2. The op-amp is drawn as one half placed twice, mirrored about its axis, so a tone on vdd reaches the differential bandpass output 89.1 dB down at the worst corner without mismatch. The bank's DNL is 0.080 to 0.097 of a unit and the array's R2 over R3 holds 9.5 at the three corners without mismatch.

| Row | Limit | Worst figure | Where | Margin | Status | Source |
|---|---|---|---|---|---|---|
| Centre frequency f0 at the picked trim pair | 11.52 to 12.48 kHz | 12.34 kHz | slow | 0.1446 kHz | met | transistors |
| Q | 8.5 to 11.5 | 9.685 | typical | 1.185 | met | transistors |
| Bandpass gain at its peak | -1.5 to 1.5 dB | -0.4285 dB | fast | 1.071 dB | met | transistors |
| Q over 30 mismatch samples | 8 to 12 | 9.755 | slow sample 8 | 1.755 | met | transistors |
| Phase margin, op-amp 1 differential loop | at least 55 deg | 69.47 deg | fast | 14.47 deg | met | transistors |
| Phase margin, op-amp 2 differential loop | at least 55 deg | 69.23 deg | fast | 14.23 deg | met | transistors |
| Phase margin, op-amp 1 CMFB loop | at least 45 deg | 64.43 deg | typical | 19.43 deg | met | transistors |
| Phase margin, op-amp 2 CMFB loop | at least 45 deg | 64.73 deg | typical | 19.73 deg | met | transistors |
| Phase margin, drawn op-amp (ocab_opamp configuration) | at least 55 deg | 71.05 deg | fast | 16.05 deg | met | transistors, extracted layout |
| THD, 0.5 Vpp differential at f0 | at most -55 dB | -100.7 dB | slow | 45.69 dB | met | transistors |
| IM3, two tones of 0.25 Vpp at 11.6 and 12.4 kHz (stretch) | at most -60 dBc | -97.45 dBc | typical | 37.45 dBc | met | transistors |
| Output noise, 10 to 14 kHz (stretch) | at most 150 uV rms | 125.9 uV rms | typical | 24.12 uV rms | met | transistors |
| Supply current, idle | at most 80 uA | 50.72 uA | typical | 29.28 uA | met | transistors |
| Output common-mode error after power-up | at most 50 mV | 8.477 mV | slow | 41.52 mV | met | transistors |
| Quiescent current held by the battery (iq_hold) | 0.8 to 1.25 | 0.9497 | slow | 0.1497 | met | transistors |
| 12 kHz through the whole chip onto the bus | -4.3 to 1.5 dB | -0.4381 dB | fast | 1.938 dB | met | transistors |
| Model f0 against the transistors | at most 2 % | 0.5515 % | fast | 1.449 % | met | model against transistors |
| Logic bench failures | at most 0 | 0 | no corner | 0 | met | logic simulation of the register |
| Outputs unknown after reset | at most 0 | 0 | no corner | 0 | met | logic simulation of the register |
| Setup slack, slow cells, 5% derate | at least 0 ns | 8.937 ns | no corner | 8.937 ns | met | layout flow of the register |
| Hold slack, slow cells, 5% derate | at least 0 ns | 0.4073 ns | no corner | 0.4073 ns | met | layout flow of the register |
| Setup slack, fast cells, 5% derate | at least 0 ns | 9.557 ns | no corner | 9.557 ns | met | layout flow of the register |
| Hold slack, fast cells, 5% derate | at least 0 ns | 0.1415 ns | no corner | 0.1415 ns | met | layout flow of the register |
| Detailed-routing violations | at most 0 | 0 | no corner | 0 | met | layout flow of the register |
| Each output PMOS against its held value (iq_branch, project row) | 0.8 to 1.25 | 0.8792 | slow | 0.07922 | met | transistors |
| iq_branch over 5 mismatch samples (project row) | 0.8 to 1.25 | 0.8763 | slow sample 4 | 0.07633 | met | transistors |
| Each output PMOS 1 ms after a late bias (iq_branch_bias_late, project row) | 0.8 to 1.25 | 0.9934 | slow | 0.1934 | met | transistors |
| Each output PMOS 1 ms after the last event of every power-up order (iq_branch_power_order, project row) | 0.8 to 1.25 | 0.9933 | slow | 0.1933 | met | transistors |
| Current into vdd in power-down (pd_current, project row) | at most 1 uA | 0.01771 uA | typical | 0.9823 uA | met | transistors |
| Output common-mode error 1 ms after pd falls (pd_wake, project row) | at most 50 mV | 8.492 mV | slow | 41.51 mV | met | transistors |
| Recovery from a latched start (project row) | at most 50 mV | 8.492 mV | slow | 41.51 mV | met | transistors |
| Battery furthest from vbp after the recovery pulse (recover_battery, project row) | -20 to 20 mV | 0.3303 mV | slow | 19.67 mV | met | transistors |
| Taps against their nodes, gain (project row) | -0.5 to 0.5 dB | -0.06658 dB | slow | 0.4334 dB | met | transistors |
| Taps against their nodes, phase (project row) | -10 to 10 deg | -7.015 deg | slow | 2.985 deg | met | transistors |
| Injection against the input pins, gain (project row) | -1 to 1 dB | -0.03178 dB | fast | 0.9682 dB | met | transistors |
| Injection against the input pins, phase (project row) | -10 to 10 deg | 0.2535 deg | fast | 9.746 deg | met | transistors |
| Model Q against the transistors (project row) | at most 5 % | 1.614 % | fast | 3.386 % | met | model against transistors |
| Model peak gain at each gain step against the transistors (model_gain, project row) | -0.2 to 0.2 dB | -0.07572 dB | typical | 0.1243 dB | met | model against transistors |
| Supply rejection at f0 without mismatch (psrr, project row) | at least 70 dB | 89.09 dB | slow | 19.09 dB | met | transistors |
| Supply rejection at f0 over 5 mismatch samples (psrr_mismatch, project row) | at least 40 dB | 54.05 dB | slow sample 2 | 14.05 dB | met | transistors |
| Each gain step against its multiple of 6 dB (gain_step, project row) | -0.5 to 0.5 dB | -0.1140 dB | fast | 0.3860 dB | met | transistors |
| Q at each gain step (gain_q, project row) | 8.5 to 11.5 | 9.584 | fast | 1.084 | met | transistors |
| THD at the +18 dB step, 0.5 Vpp differential output at f0 (gain_thd, project row) | at most -55 dB | -98.09 dB | slow | 43.09 dB | met | transistors |
| Phase margin with init high, op-amp 1 differential loop (pm_op1_reset, project row) | at least 55 deg | 67.91 deg | fast | 12.91 deg | met | transistors |
| Phase margin with init high, op-amp 2 differential loop (pm_op2_reset, project row) | at least 55 deg | 67.43 deg | fast | 12.43 deg | met | transistors |
| Phase margin with init high, op-amp 1 CMFB loop (pm_cmfb1_reset, project row) | at least 45 deg | 57.89 deg | fast | 12.89 deg | met | transistors |
| Phase margin with init high, op-amp 2 CMFB loop (pm_cmfb2_reset, project row) | at least 45 deg | 57.44 deg | fast | 12.44 deg | met | transistors |

They were printed by `signoff run` on the four configurations in one run of .ci/run on a fresh clone of commit 77868db on 2026-12-24, beside a copy of the shared lock, which it compared and passed, with an empty HOME and the distribution's python3 first on PATH. It took 1934 s on 8 cores, over the 30 minutes that CI aims at, and caught all six planted faults. Its longest run was the im3 bench at typical, 684 s. The chip bench at the slow corner took 532 s, where it took 1308 s in the CI run of commit f334c11, before the steady-tone benches solved with ngspice's KLU (doc/design-notes.md). Every specification row is taken at the 0 dB gain step (gain1 and gain0 low). The loop bench takes the four phase margins of the integrating loops with each op-amp's own tap selected onto the 10 pF bus, the op-amp 1 output tap for op-amp 1 and the lowpass tap for op-amp 2, whose 100 kOhm and the bus damp the output. With the bus open, as after reset (word 000), these margins are lower; the bench does not measure that state. doc/datasheet.md gives each row at every corner, and doc/results.md is the same table as scripts/datasheet_table.py generates it from that run.

Only `SIGNOFF PASS` is signed off. signoff/pending, printed at the end of every CI run, holds no specification row. It holds three open items of the project's own: the crossings, and two that the sign-off tool can't serve. The crossings of the corners ran whole on commit 44ce7a6, where every filter row, every power-up order and the wake from power-down were met, the bank's switch-resistance deck could not read its renumbered switches, the op-amp's unity-gain frequency falls below its budget at 125 C, and the bias cell's deck missed once on the leakage of the divider switch, since repaired (doc/crossings.md). signoff labels every row "on the schematic" although the op-amp and the bank are extractions in every bench, so the source is taken from each run's cells.spice instead.

## Ports

| Port | Direction | Use |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | in | 5 uA, sunk by a diode-connected NMOS, and to vss at a few mV in power-down |
| pd | in | power-down, active high |
| inp, inn | in | differential input, common mode 0.3 to 0.7 V |
| bpp, bpn | out | bandpass output, common mode 0.32 vdd, 2 pF next-stage load on each pin |
| lpp, lpn | out | lowpass output, common mode 0.32 vdd, 2 pF on each pin |
| trim1_3 .. trim1_0, trim2_3 .. trim2_0 | in | capacitor bank codes of integrators 1 and 2 |
| gain1, gain0 | in | gain step, 00 for 0 dB (the specification's), 01 for +6 dB, 10 for +12 dB, 11 for +18 dB |
| tbusp, tbusn | inout | analog test bus, up to 10 pF on each wire |
| rst_n | in | asynchronous reset, active low |
| tclk, tcs_n, tdi | in | serial port |
| tdo | out | last stage of the shift register |

Bits shift in on rising tclk while tcs_n is low, and take effect on the rising edge of tcs_n. Bit 2 is shifted in first and bit 0 last.

| Bit | Name | Effect |
|---|---|---|
| 1:0 | sel | 00 bus open, 01 lowpass, 10 bandpass, 11 first op-amp output |
| 2 | inject | the bus drives the filter input, the input pins are disconnected and all taps open |

A frame of fewer than three bits leaves the word as it was, and a longer one keeps its last three bits. The rest of a frame that a reset cut, or a frame already open when rst_n rises, is ignored. Write 000 before you change between a tap and injection. The tap drivers open a path faster than they close one, so the bus is never shorted across two nodes.

## Start-up, power-down and trim

Hold rst_n low until vdd has settled. While rst_n is low, init resets both integrators, with a switch from each op-amp output to the opposite summing node, and ties each battery to the PMOS bias line. Every op-amp then sits in unity-gain feedback with its common-mode loop running, so the filter starts from a known state whatever it held before, and nothing steps at the release. Both loops of each op-amp keep at least 67 deg differential and 57 deg CMFB of phase margin there. Pulse rst_n again after a supply step, because at -40 C a floating battery takes seconds to follow the supply.

You may release rst_n, start the bias current and release pd in any order. The bias cell holds init high inside the IP while ibias is absent, rst_n is low or pd is high, and for about 160 us (211 us at the slow corner) after the last of these ends, so each battery is set from the settled PMOS bias line. A copy of ibias times the hold, so a reference that is still rising stretches it, and a linear ramp from 0 to 5 uA may take up to 750 us. doc/datasheet.md gives the thresholds, the hold and each power-up order at every corner.

Drive pd high for standby. The bias mirrors, both op-amps, the vcm divider and the hold then carry no current from vdd, the four output pins sit at vss and the register keeps its word. The ibias pin keeps sinking the reference current to vss at about 4 mV, so the reference may stay on. Releasing pd wakes the filter through the same hold. In the CI run named above the chip draws 18 nA from vdd in power-down at typical (the limit is 1 uA), 1.14 nA at the slow corner and 2.07 uA at the fast corner, 125 C, and 1 ms after pd falls the output common mode is at most 8.5 mV from 0.32 vdd.

The banks hold C0 plus a binary set of units, C(k) = C0 + k Cu with C0 = 0.59 Cn and Cu = 0.092 Cn as drawn (the extracted bank reads C0 = 0.61 Cn at typical, because its tracks cross the units), where Cn = 15 pF. Trim by searching the pairs (k, k), (k, k+1) and (k+1, k) for the f0 nearest 12 kHz. Pairs whose f0 lie within 0.1% of each other count as tied, and the pair with the Q nearer 10 wins. At typical the search picks (4, 4). A pair holds f0 only near the temperature at which it was picked, because f0 rises as rhigh warms, so pick the pair again when the temperature changes: a pair picked at 27 C misses the 4% window at -40 C and at 125 C.

Set gain1 and gain0 for the bandpass peak gain, 0, +6, +12 or +18 dB. Each step adds branches of R1, R1/2 and R1/4 in parallel with R1, each switched at op-amp 1's summing node, so the steps hold within 0.12 dB of their multiples of 6 dB and Q stays within 1.6% of the 0 dB step's at every corner, and one trim serves every step. The input common-mode range of 0.3 to 0.7 V holds at every step. The lowpass follows the bandpass. Every specification row is met at the 0 dB step, and doc/datasheet.md gives the steps, their noise and their input range.

## Building and checking

You need these tools on the machine:

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells, and the schematic pictures under Xvfb (xvfb-run) |
| Magic, with the kit's magicrc | the layouts of the op-amp, the trim bank and the resistor array, drawn by the scripts in layout/, and their extraction inside signoff |
| Netgen and KLayout | LVS and DRC inside signoff |
| Yosys | synthesis of the test register onto the kit's standard cells, and its cell models for Icarus |
| Icarus Verilog | the real-number model and the register's logic and reset benches |
| OpenROAD-flow-scripts with OpenROAD, in $FLOW_HOME | the register's place, route and timing (flow/run_flow.sh) |
| Python 3 with NumPy and pytest | bench scripts and the measurement tests |
| matplotlib | only for scripts/plot_datasheet.py, which redraws the datasheet plots from a signoff run |
| Python klayout module | scripts/resistor_layers.py, which adds the rhigh marker layers to each GDS, and the layout pictures (scripts/plot_layout*.py) |
| IHP SG13G2 kit | under $PDK_ROOT (default /opt/pdk) |

Two commands do all the work on a fresh machine:

- `make` builds every netlist and the op-amp layout from source and runs the whole-circuit bench (chip) at the typical corner, printing its figures.
- `make test` runs everything that CI runs: the netlists, the measurement tests, `signoff run` on each configuration in signoff/, and the pending list.

.ci/run installs the packages that these use and then calls `make test`.

These targets run outside CI, and their results are recorded in the files named:

| Target | Runs | Record |
|---|---|---|
| `make layout-plot` | redraws the picture of each drawn cell | doc/CELL_layout.png |
| `make schematic-plots` | exports the op-amp and CMFB drawings from xschem under Xvfb | doc/ocab_opamp_schematic.png, doc/ocab_cmfb_schematic.png |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, from crossings/ocab_crossings.toml, two simulations at a time (`CROSSING_JOBS` sets up to three), about 32 minutes with three; it fails when a bench fails or a row that is not printed only is missed | doc/crossings.md |
| `make supply-step` | a late release of rst_n and supply steps at ss, 1.08 V, -40 C, about a minute | doc/design-notes.md |
| `make recover-hold` | the recovery bench without its rst_n pulse at each corner, about three minutes | doc/design-notes.md |
| `make plots RUN=folder` | the datasheet plots from a signoff run of signoff/ocab.toml (default build/signoff/ocab), failing for any plot that the run can't give | doc/bandpass.png, doc/gain_steps.png, doc/thd_spectrum.png, doc/loop_gain.png, doc/startup.png |
| `make results RUN=folder RUN_NAME="CI run of commit ..."` | every row at every corner from such a run, with its worst figure, margin and source | doc/results.md |
| `make model-map` | the model's f0 at all 256 trim pairs of each corner, its parameters from block runs there, three Icarus runs at a time (`MODEL_JOBS`), about 27 minutes | doc/model_f0_map.png |
| `make ramp-limit` | the longest linear reference ramp from 0 to 5 uA that still meets iq_branch_power_order at the slow corner, by bisection over at most 8 runs of the power_order bench, about 20 minutes | doc/datasheet.md |
| `make psrr-mismatch` | the supply-rejection bench over 30 mismatch samples at typical, from mismatch/ocab_psrr.toml, four simulations at a time (`MISMATCH_JOBS`) | doc/datasheet.md |
| `make gain-steps` | each gain step's input common-mode range at each corner, the output and input-referred noise of each step at typical, and both op-amps' loops at the +18 dB step at each corner, about 20 minutes | doc/datasheet.md |
| `make flow` | the register through the stock OpenROAD flow and its timing at slow and fast, as the flow bench runs it, about a minute | build/flow |

## Repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ocab_opamp with ocab_cmfb, ocab_bias, ocab_capbank, ocab_resistors, ocab_testmux, ocab_clamp, ocab_gain |
| layout/ | one Magic script for each drawn cell: ocab_opamp with its CMFB, ocab_capbank and ocab_resistors |
| spice/ | compositions: ocab_filter and the top cell ocab |
| rtl/ | the test register and the real-number filter model in SystemVerilog, and the register's synthesis script |
| flow/ | the register's OpenROAD flow script, its configuration, constraints and timing script |
| benches/ | signoff's benches, their fixture, block benches in blocks/, the model's tone testbench in model/ and the register's testbenches in logic/ |
| meas/ | the measurements that the benches use (spectra, loop gain, bandpass, trim choice, supply ratios, stepped tones, model parameters, flow reports, results tables, bank steps, resistor ratios, gain steps) |
| signoff/ | configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossing corners and the supply-step bench, outside CI |
| mismatch/ | the configuration of the supply-rejection spread over mismatch samples, outside CI |
| doc/ | datasheet, design review table and design notes |
| tests/ | tests of the measurements, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
