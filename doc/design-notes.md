# OCAB design notes

Each entry is a failure met while the first cut was built, with its cause and fix. Figures name the run that showed them. Runs named `signoff sim` used `--samples 0` unless noted.

## Op-amp found a latched operating point

The first op-amp, in an open-loop bench with its outputs fed back to its inputs, settled with both outputs at vdd and the input pair off. With the pair off nothing pulled the first-stage outputs up, so the output NMOS stayed off and the output PMOS held the outputs high. The slow corner showed it even with node sets near the right solution.

Fix: a 0.5 uA PMOS from vbp into each first-stage output. With the pair off, this current turns the output NMOS on and pulls the outputs down, so the latched state is no longer a solution. The first-stage loads grew from 3 to 3.5 uA to carry it. The recover bench presents that state to init at every corner, as the entry on the recovery bench below describes.

## Battery node pulled up by junction leakage

With the cut-off diode and the init switch in the vdd well, the battery node sat 3 mV above vbp at typical and 90 mV above at the slow corner in an open-loop operating point. Their p+ junctions to the vdd well leak onto the node, on top of the output PMOS gate tunnelling. At the slow corner the output stage then starved and the filter's differential loop margin read -6 degrees (`signoff sim signoff/ocab.toml loop --corner slow_1p08V_m40C`).

An open-loop operating point gave the same battery voltage to 0.1 mV with gmin at its default and at 1e-18, so the simulator's own conductance does not set the node in these runs.

Fix: the diode and the init switch sit in a well tied to vbp, so their junctions have no voltage across them. The diode grew to 40 um in four fingers. The slow-corner margins are now 98 degrees differential and 83 degrees common mode from the same command.

## One wide diode finger conducted less than a narrow one

A 40 um single-finger diode passed less current than a 10 um one at -40 C (0.04 pA against 0.06 pA at 20 mV). The kit's model of a finger that wide differs, so the wide diode is drawn as 10 um fingers.

## Battery balance at -40 C

At the slow corner with init low, the output PMOS gate tunnelling (0.37 pA for its 1.2 um2 gate) outweighed the cut-off diode (0.24 pA at 20 mV for 40/0.13 um). The battery node rested 23.5 mV above vbp and each output PMOS fell from 4.21 to 2.52 uA, a ratio of 0.60 against the 0.8 to 1.25 of iq_branch. At 125 C the same diode conducts about 4.6 uS, so a plain diode's conductance spans about six decades while the tunnelling hardly moves.

Three attempts were made that keep the cut-off diode-connected PMOS as the device that sets the battery. Each figure is the operating-point step of the startup bench (init high with gmin 1e-12, init low with gmin 1e-18) at slow_1p08V_m40C with pair (1,0), run on a netlist variant of commit 07d36d1.

| Attempt | Change | Held PMOS current | Ratio |
|---|---|---|---|
| none | 4/0.3 um output PMOS, 40/0.13 um diode | 4.21 uA | 0.60 |
| 1 | output PMOS 2/0.15 um, same W/L, a quarter of the gate | 1.49 uA | 0.72 |
| 2 | output PMOS 2/0.3 um from its own diode-connected 0.5/0.3 um line at 1 uA, the battery diode returned to that line | 4.29 uA | 0.71 |
| 3 | diode 160/0.2 um in 16 fingers, battery doubled to 1.85 pF | 4.21 uA | 0.87 |

Attempt 1 lost more than half of the current, because the 0.15 um device has the higher threshold, and it raises the output conductance. Attempt 2 needs a larger gate drive, which raises the tunnelling and gives back most of what the higher inversion level buys. Attempt 3 works on the diode side. A scan of the diode length at 40 um gave 0.60, 0.67, 0.66, 0.62 and 0.54 for 0.13, 0.2, 0.3, 0.5 and 1 um, because the shortest device has the highest threshold at -40 C. Four times the width at 0.2 um gives 0.87. The battery was doubled so that its coupling at 12 kHz stays near 0.9 at typical (0.90 against 0.91 before).

Attempt 3 is the design. `signoff sim signoff/ocab.toml startup --corner slow_1p08V_m40C --samples 0` on commit d39b610 read iq_branch 0.868 and iq_hold 0.948. At 125 C the battery's high-pass corner still lies far above 12 kHz (coupling 0.013 at 12 kHz in an open-loop AC run), so the output stage works in class A at f0 there, with its quiescent current held.

## Bank switches cost Q at the fast corner

The trim bench read Q 8.81 and peak gain -1.33 dB at the fast corner (`signoff sim signoff/ocab.toml trim --corner fast_1p32V_125C`). The bank switches were sized to 100 kOhm per unit of capacitance with a margin of two, which still leaves the bit 3 switch at 46 kOhm per unit there, a capacitor Q near 230 and a few percent of filter Q. The op-amps' low DC gain at 125 C (45 dB) takes more.

Fix: the switches are twice to four times wider (0.3, 0.6, 1.1 and 1.2 um), which raised the fast corner to Q 9.04 and -1.10 dB from the same command. The op-amp's gain at 125 C is left for the corner work.

## Bias and resistor sizes against the kit's formulas

The rhigh unit of 442 kOhm needs l = 136.4 um, not the 149.4 um that the symbol's formula gives, because the model takes the 0.04 um width loss twice. The 100 kOhm tap resistors need 30.78 um, not 33.7 um, for the same reason. Both were set from .op runs of the resistors alone.

The bias mirror that makes vbp runs 16% high at typical (2.33 uA against 2 uA), because its drain sits at vbp while the reference drain sits at vbn. The op-amps take vbp as their unit, so this scales every op-amp current by the same factor. It is left as it is.

## Capacitor bank operating point did not converge

With the binary units' bottom plates on the floating switch nodes, the operating point failed and fell back to a transient start at typical and slow. The kit puts its 55 mOhm plate resistance on the top plate terminal. Fix: the units' top plates go on the op-amp output side.

## Two port names on one bias net

xschem keeps only one name when two port labels meet on a net, so ibias and vbn could not both be ports of the same node. A minimum rhigh of 3.6 kOhm now sits between the ibias pin and the diode, outside its loop, and drops 18 mV.

## Register glitch between two writes

A register that stored sel and inject and decoded them afterwards put a 0.13 V glitch on en_op at typical when 010 was followed by 001, because both sel bits change on the same edge. Fix: the register stores the decoded enables in their own flip-flops, so each enable comes straight from a flip-flop.

## Step control on digital edges

Transients of the whole chip stopped with 'timestep too small' on a clock edge from the 1 kOhm sources. Fix: each digital pin carries 0.5 pF of pad capacitance in the benches, and every simulation uses the gear method.

## Loop phase below f0

The differential Tian probe read a loop gain of about -3.5e4 at 1 Hz. Below f0 the two integrators form a loop whose phase sits near -180 degrees, and the common-mode loop turns through a full circle near f0. Both are properties of the filter, not faults. The loop sweeps start at 100 kHz, where the op-amp's own loop sets the phase near -90 degrees, and the margin is read at the first unity crossing from there.

## IM3 stretch row missed, THD lower than in the first runs

`signoff sim signoff/ocab.toml im3 --corner typ_1p20V_27C` read -58.1 dBc with 2 ms of settling and -56.9 dBc with 4 ms, against -60 dBc, and the CI run of commit d9ab05e read -51.8 dBc after the battery and bank changes above. The longer settling ruled out the start-up ring of the resonance. The spectrum also holds components at 11.2, 12.0 and 12.8 kHz, about 64 dB down, which are no third-order products and point to a slow modulation of the gain. In the same CI run the typical THD read -72.7 dB, against -80.4 dB before those changes. The diode in the vbp well conducts about 14 nS at 27 C, which puts the battery's high-pass corner near 2.4 kHz, so less of the signal reaches the output PMOS gate at 12 kHz. The runs in the next section rule that out, because the same op-amp reads -85.8 dBc once the bank is repaired. The slow modulation was the creep of the off bank units.

## init against the op-amps

The first cut's init tied all four op-amp outputs and summing nodes to vcm while the op-amps drove them, so vcm rose to about 0.64 V while rst_n was low, and the first-stage outputs stepped by about 8 mV at release.

Shorting outp to outn and inp to inn instead keeps the common-mode loop running, but it leaves the differential loop open. A review of that change with an input offset source in a hand deck showed the first stage amplifying its own offset while init is high (xa moved by -25 and +17 mV for 1 mV of offset at the slow corner), and at release the battery carried that difference onto the output PMOS gate (0.73 and 1.19 of the held current for 1 mV). Fix: init closes one switch from each output to the opposite summing node, in parallel with each integrating capacitor. The integrators are reset, every op-amp sits in unity-gain feedback, and the first-stage outputs stay at their operating levels. The switches are 0.5/1 um, long to keep their leakage across the integrating capacitors small at 125 C. recover read 21.7 mV at the slow corner from the latched start (`signoff sim signoff/ocab.toml recover --corner slow_1p08V_m40C --samples 0`, commit d39b610).

## Q at the fast corner

Q read 9.04 and the peak -1.10 dB at the fast corner, from 42.9 dB of open-loop gain at 125 C. The output NMOS (6/0.5 um) needed only 0.175 V of gate drive there, which left the first-stage loads (3.5/2 um) at 0.175 V of drain voltage, below their saturation voltage. Lengthening the loads makes this worse. Fix: the output NMOS is 2/1 um, which raises the first-stage output to 0.29 V at the fast corner and the gain to 50.6 dB. Q then reads 9.75 at fast, 10.14 at typical and 10.53 at slow, and the differential margins 71.9, 81.4 and 95.4 degrees (trim and loop, `signoff sim` at each corner, commit d39b610).

## Off bank units floated and crept

Each bank unit of 1, 2, 4 or 8 Cu runs from the op-amp output (port a) to its switch node (n0 to n3), and an NMOS gated by the bit joins that node to the summing node (port b). In the first cut an off unit's switch node had no DC path. Its level was set by junction and gate leakage and by the charge that the start left on it, and it carried the full output swing.

With init tying the outputs and summing nodes to vcm (commit d9ab05e), the operating point put the off plates at about 0.24 V and the summing node at 0.63 V. At the release of rst_n the summing node fell to 0.41 V and took the off plates with it, to 0.40 V below the summing node. Their negative peaks then reached -0.07 V, where the off switch and its drain junction conduct, so the plates charged up slowly and the integrator capacitance changed with them. The thd and im3 records read this creep as distortion.

The run that showed it is the deck that `signoff sim signoff/ocab.toml thd --corner typ_1p20V_27C --samples 0` writes, rerun by ngspice for 8 ms with the op-amp netlist of commit d9ab05e and the first-cut bank, with v(xdut.xcore.s1n) and the switch nodes of bank xc1p saved. The pair is (5,4), so n1 and n3 of bank 1 are off. Amplitudes are half the peak-to-peak value over one period.

| Period | Bandpass amplitude, differential | n1 against s1n, mean | n1 minimum |
|---|---|---|---|
| 5 | 0.1886 V | -405 mV | -0.072 V |
| 20 | 0.2294 V | -381 mV | -0.055 V |
| 40 | 0.2345 V | -363 mV | -0.038 V |
| 94 | 0.2379 V | -340 mV | -0.015 V |

The im3 deck of the same bench, rerun in the same way, moved its tones by 0.86% between its last two 2.5 ms windows and read -57.0 dBc. With the repaired bank and the same op-amp it moved them by 0.008% and read -85.8 dBc, so the bank was the whole of the IM3 miss.

Since commit 07d36d1, init shorts each pair of nodes to each other and the operating point already has the summing nodes near vcm. The same 8 ms thd run with the first-cut bank then starts the off plates at their leakage balance, 179 mV below the summing node and never below 0.146 V, and the record is steady (THD -97.8 dB). The plates still had no DC path, though. A node held by leakage alone can take seconds to settle at -40 C after a code change or a supply step, so the bank was repaired all the same. That case was not run.

### Fix

An NMOS from each switch node to a, gated by the complement of its bit, shorts every off unit. The complement comes from a minimum sg13_lv inverter inside the bank, so the bank has a vdd port. An off unit then holds no charge and has no swing across it, and both plates of every unit sit on a or b at every code. The on units and their switches are unchanged. The short only has to hold the switch node's few femtofarads to a, so it is the least width. It is 1 um long, because an on unit's short sits off across the integrating capacitor, and a review of the bank showed that off NMOS of 0.2 um length across every unit would cost about 2% of Q at 125 C through their leakage.

The bank bench (benches/blocks/capbank_ac.sp) holds b 20 mV above a and prints every switch node against the summing node at codes 0, 5 and 15. An on plate must read 0 mV and an off plate -20 mV, and the bench counts as a failure every plate more than 1 mV away. The first-cut bank read -189 to -182 mV for its off plates there (6 failures), and the repaired bank reads -20.0 mV and 0.0 mV (no failures).

### Options compared

Three ways to give every plate a DC path were run at typical with `signoff sim signoff/ocab.toml BENCH --corner typ_1p20V_27C --samples 0` for trim, loop and thd. The two options that were not kept were run from edited copies of the bank netlist and are not kept in the project. The trim search picked pair (5,4) for each.

| Bank | f0 | Q | Peak | Differential margins (op-amp 1, 2) | CMFB margins (op-amp 1, 2) | THD |
|---|---|---|---|---|---|---|
| First cut, off plates floating | 11.943 kHz | 10.08 | -0.33 dB | 93.7, 94.1 deg | 81.2, 81.5 deg | -97.8 dB |
| Off unit shorted to the output (kept) | 11.943 kHz | 10.08 | -0.33 dB | 93.7, 94.0 deg | 81.2, 81.5 deg | -111.0 dB |
| Off plate tied to vcm through an NMOS | 11.941 kHz | 10.12 | -0.30 dB | 85.6, 81.9 deg | 121.2, 86.5 deg | -93.5 dB |
| Switch on the output side, other plate on the summing node | 11.943 kHz | 10.08 | -0.33 dB | 93.7, 94.0 deg | 81.2, 81.5 deg | -88.4 dB |

The vcm tie loads each output with its off units (10 and 11 Cu at this pair, up to 15 Cu at code 0), which costs 8 to 12 degrees of differential margin at this pair. Lower codes load the output more and were not run. Its plates also hang on vcm, which comes from a 261 kOhm divider. With the switch on the output side, an on switch carries the output swing, so its resistance moves with the signal and THD is 23 dB worse than the short. Its gate drive also falls as the output rises, so the switch sizes, which were set for a source at 0.42 V, would have to be checked again at the slow corner. The short keeps f0, Q and the margins of the first cut and gives the lowest distortion, so it was kept.

### Steady records

thd and im3 now compare the amplitude of each tone over the last two windows of their length (ten periods of f0 for thd, 2.5 ms for im3) and fail when it moves by more than 0.1%. They print the change as thd_settle_pct and im3_settle_pct. Each record is 2 ms of settling, 7.5 time constants of the resonance, followed by two windows, so thd runs for 3.67 ms and im3 for 7 ms.

| Bench | Corner | Figures with the repaired bank and the op-amp of commit 07d36d1 |
|---|---|---|
| thd | typical | thd_db -111.0, thd_settle_pct 0.017 |
| thd | slow | thd_db -83.5, thd_settle_pct 0.026 |
| thd | fast | thd_db -105.5, thd_settle_pct 0.006 |
| im3 | typical | im3_dbc -85.8, im3_settle_pct 0.008 |
| trim | slow | pair (1,0), f0 11.82 kHz, Q 10.49, peak -0.19 dB |
| trim | typical | pair (5,4), f0 11.94 kHz, Q 10.08, peak -0.33 dB |
| trim | fast | pair (14,13), f0 12.08 kHz, Q 9.04, peak -1.10 dB |
| loop | typical | margins 93.7 and 94.0 deg differential, 81.2 and 81.5 deg CMFB |

Each row came from `signoff sim signoff/ocab.toml BENCH --corner CORNER --samples 0`.

## Mismatch samples drew a different chip in each deck

A run of startup over mismatch samples at the slow corner read a branch ratio of 1.216 on sample 2 (`signoff sim signoff/ocab.toml startup --corner slow_1p08V_m40C --samples 2`, on the tree of commit fec8433 with the sample row added). Each output PMOS read 4.26, 3.86, 4.17 and 4.12 uA in the held operating point, but 4.98, 4.74, 4.88 and 4.63 uA in the transient before rst_n was released, where the circuit is in the same state. The kit draws mismatch with agauss instance by instance in netlist order. The operating-point and trim decks placed the fixture's kit buffers ahead of the filter, while the whole-chip transient placed the filter first, so the two decks of one sample simulated two different chips.

Fix: every deck places the filter core first, and startup fails when the transient before release differs from the held operating point by more than 2%. Five samples then read branch ratios from 0.877 to 0.880 with the held values matching the transient (same command with `--samples 5`, on the tree after the fix).

## Late release and supply steps at -40 C

At ss, 1.08 V and -40 C the battery diode conducts too little to move the battery node within a millisecond, so each output PMOS keeps whatever gate voltage the node held when init went low. `make supply-step` shows what that does. It runs `signoff sim crossings/ocab_crossings.toml supply_step --corner slow_1p32V_m40C --out build/supply_step --samples 0`, whose rows bring that corner (ss, rhigh and cap_cmim at wcs, -40 C) down to 1.08 V, and takes about a minute.

The bench trims the filter, ramps vdd from zero to 1.08 V in 100 us and releases rst_n when vdd passes 0.97 V. It then steps vdd to 1.20 V at 1 ms, pulses rst_n low for 20 us at 2 ms, and without further pulses moves vdd to 1.22 V, 1.18 V and back to 1.08 V at 3, 4 and 5 ms. Every step has a 10 us edge. Each case is read over 0.4 ms that end 50 us before the next change, and each ratio is taken against an operating point at the same supply with the battery held at vbp by init. That point carries 4.21, 4.46, 4.51 and 4.55 uA in each output PMOS at 1.08, 1.18, 1.20 and 1.22 V. A record counts as steady when every current moves by less than 0.1% between the two halves of its window. The drift columns give how fast it still moves.

| Case | vdd | Output PMOS, worst branch over held | Supply current over held | Battery from vbp | Steady | Current drift | Battery drift |
|---|---|---|---|---|---|---|---|
| rst_n released at 0.97 V in the ramp | 1.08 V | 4.81 | 2.45 | -109.7 mV | no | -0.57 %/ms | +0.54 mV/ms |
| 0.12 V step up, no pulse | 1.20 V | 7.49 | 3.51 | -160.5 mV | no | -0.57 %/ms | +0.69 mV/ms |
| after a 20 us rst_n pulse | 1.20 V | 0.996 | 0.999 | +0.2 mV | yes | -0.14 %/ms | +0.07 mV/ms |
| 20 mV above the pulse, no pulse | 1.22 V | 1.172 | 1.067 | -8.4 mV | yes | -0.28 %/ms | +0.15 mV/ms |
| 20 mV below the pulse, no pulse | 1.18 V | 0.835 | 0.935 | +8.9 mV | yes | +0.07 %/ms | -0.04 mV/ms |
| 0.12 V below the pulse, no pulse | 1.08 V | 0.293 | 0.725 | +50.6 mV | no | +4.8 %/ms | -1.65 mV/ms |

These figures come from `make supply-step` on commit 69dde7a, with the op-amp's extracted layout and the other blocks' schematics.

The three records marked "no" are not steady. In each of them the battery drifts back towards vbp through its diode at the rate given, so these figures describe the first millisecond after the event and not a settled state.

A late release or a 0.12 V step leaves each output PMOS at five to seven and a half times its design current (up to 20.3 and 33.8 uA), and the supply current at 2.4 and 3.5 times its held value. A 0.12 V step down starves each output PMOS to 1.23 uA, 0.29 of its held value. One 20 us pulse of rst_n after the step brings every branch back to within 0.4% of its held value. A supply change of 20 mV either way moves the output stage by a factor of 0.84 to 1.17, inside the 0.8 to 1.25 band of the iq_hold row, so small drifts of the supply need no pulse.

For you this means the start-up rule holds as written. Hold rst_n low until vdd has settled, and pulse it again after a supply step. The phase margin of the starved output stage after a step down was not simulated, and neither was any corner other than this one.

## Burst check at the slow-MOS, fast-passive crossing

startup asked that the bandpass pins come within 0.15 V of a rail during the overload burst, to be sure that the burst drives the output stage beyond its linear range. At ss MOS with bcs passives, 1.08 V and -40 C the pins swung from 0.316 to 0.928 V, 2 mV short of that, although the output was plainly overloaded (`signoff sim crossings/ocab_crossings.toml startup --corner slowmos_fastrc_1p08V_m40C --samples 0`, commit 61f736d). Fix: the bench now measures the distortion of one bandpass pin (bpp) over the last five periods of the burst and fails below 1% (-40 dB). An overloaded class-AB stage pushes each pin far towards vdd and hardly below the common mode, so most of its distortion is even-order. It cancels in the differential output, which read only -34.8 dB at typical and -53.1 dB at fast on the same bursts, so one pin is judged. The pin reads -6.5 dB at that crossing, -7.3 dB at typical and -9.2 dB at fast (`signoff sim` of startup at each corner, on the tree of commit a7e1404 with this change).

## Block decks at the crossings

The testmux and testreg decks carried their own `.temp 27` and supply, so under a crossing corner they still ran at 27 C and 1.2 V. They now take both from the corner. At 1.32 V and -40 C the testreg deck then stopped with "timestep too small" on a tclk edge from its 1 kOhm source. Fix: every digital pin of that deck carries 0.5 pF of pad capacitance, as in the whole-chip benches.

## Op-amp bandwidth at 125 C

`make crossings` on commit f63f890 read an open-loop unity-gain frequency of 3.91, 3.72 and 3.68 MHz at the three 125 C crossings (benches/blocks/opamp_ol.sp, the op-amp extracted), against the 5 MHz budget of the architecture. The input pair runs in weak inversion, so its transconductance falls with absolute temperature while the Miller capacitors stay put, and the 1.08 V crossings lose a little more. The budget exists to keep the Q error from the op-amps' phase lag under 5%. Q reads 9.69 to 10.20 at those crossings and 9.77 at the fast corner, so the filter keeps its response. An open-loop run with Miller capacitors 22% smaller (31 um instead of 35 um square, schematic) raised the fast corner from 4.33 to 5.27 MHz, which would still leave the 1.08 V crossings short, at a cost in loop margin. The capacitors were kept, and the budget miss stands in signoff/pending.

## Register loaded the rest of a frame cut by reset

The register first counted each frame's bits from reset and loaded a word after three. A reset inside a frame, followed by three more bits, therefore loaded them as a word, and so did a frame already open when rst_n rose at power-up. With tdi high that word is 111, which disconnects the input pins. The review of the register found it in Icarus (finding H1 in doc/design_review.rst).

Fix: a flip-flop on the falling edge of tcs_n, cleared by rst_n, arms the register, and a word loads only when it is armed. The logic bench covers both sequences on the RTL and on the synthesised cells (`signoff sim signoff/ocab.toml logic` on commit f010c0d, no failures).

## Icarus rejects the kit's cell models

Icarus stops on the kit's Verilog cells with "ifnone with an edge-sensitive path is not supported", with or without -gno-specify. The logic bench therefore writes the cells from the kit's typical Liberty with Yosys (read_liberty -ignore_miss_func, which skips the clock gates that have no function) and simulates the synthesised register on those.

## Model tones missed the band at unequal bank codes

The first `make model-map` run stopped at typical with "no lower -3 dB point inside the sweep". Its tones spanned 8% each side of f0, but a pair such as (0,15) gives a Q near 5, whose half-power points lie 10% away. The tones now span at least 0.9/Q each side and hold at least eight tones inside the band, so Q from 5 to 18 is measured. The trimmed pair's own figure keeps its 400 tones a decade over 9% and is unchanged.

## Clock tree on tcs_n

A trial of the flow with a bit counter and a toggle flip-flop on tcs_n let the clock-tree builder treat the logic fed by tcs_n as clock branches. It inserted 499 delay buffers to balance them, and global routing failed on congestion. The flow now builds the tree with latency balancing turned off (-no_insertion_delay in CTS_ARGS), and the register routes clean with positive slack at both corners (`signoff sim signoff/ocab.toml flow` on commit 367b260).

## Model Q from the op-amp's gain at 1 Hz

The model bench corrected Q with 1/Q = 1/Q0 + 2/A0 - 2 f0/GBW, where A0 was the op-amp's open-loop gain at 1 Hz. The battery couples the output PMOS only above its high-pass corner, so at 1 Hz the op-amp works in class A with a gain of 420 at typical, while at f0 its gain is 450 at -57.5 degrees. The loss term 2/A0 was about twice the real part of 2/A at f0, and the model read Q 2.3% low at typical and 3.6% at slow in the CI run of commit 9f36d02.

Fix: the bench takes 1/A(j w0) = a + j b from each op-amp's open-loop sweep at the model's f0, interpolated between the sweep's points, and 1/Q = 1/Q0 + (a1 - b1) + (a2 - b2). A single-pole op-amp has a = 1/A0 and b = f0/GBW, which gives the old formula. The model keeps its f0.

| Corner | 1/A of op-amp 1 at f0 | Q error before | Q error now | f0 error |
|---|---|---|---|---|
| typical | 0.00119 + j 0.00187 | 2.3% | 0.57% | 0.23% |
| slow | 0.00107 + j 0.00198 | 3.6% | 1.11% | 0.17% |
| fast | 0.00290 + j 0.00247 | 0.2% | 1.08% | 0.57% |

The new figures come from `signoff sim signoff/ocab.toml model --corner CORNER --samples 0` on commit eb0aba1. At the fast corner the battery's corner lies above f0, so the gain at 1 Hz (343) already gave about the right loss, and the old lag term, taken from the unity-gain frequency of 4.16 MHz, overstated b by a fifth. That hid about 1% of Q there. The remaining 1% at slow and fast was not traced.

## Op-amp benches pulled vcm

benches/blocks/opamp_ol.sp and the model bench's op-amp run returned each output's 420 kOhm load to vcm, which comes from a divider with about 260 kOhm behind it. The CMFB holds the outputs about 15 mV above vcm, so the loads' current lifted vcm, and the outputs with it. The inputs sat at the output level through the DC feedback, while in the filter the first integrator's summing nodes sit 16.6 mV above its outputs at typical, because R1 brings in the 0.6 V input common mode.

Fix: each deck holds the filter core, and the filter's operating point is the one the op-amp under test must copy. The op-amp takes vcm and vbp from the filter through controlled sources, its loads return to the copy of vcm, and a source in series with each DC feedback choke lifts its inputs above its outputs by as much as the filter's summing nodes sit above its outputs. The block deck copies the first integrator at the typical pair, because the banks carry no DC current and the pair moves the levels by less than 0.01 mV. The model bench runs one op-amp for each integrator at the searched pair. Both print the op-amp's common modes beside the filter's and fail when they differ by more than 1 mV.

| Corner | Outputs, old deck | Outputs, new deck | Filter's outputs | Inputs, new deck | Filter's summing nodes | Gain, old and new | Unity-gain frequency, old and new |
|---|---|---|---|---|---|---|---|
| typical | 0.4165 V | 0.3987 V | 0.3987 V | 0.4153 V | 0.4153 V | 52.47, 52.42 dB | 5.78, 5.78 MHz |
| slow | 0.4054 V | 0.3673 V | 0.3674 V | 0.3864 V | 0.3864 V | 53.55, 53.41 dB | 7.29, 7.36 MHz |
| fast | 0.4331 V | 0.4286 V | 0.4287 V | 0.4429 V | 0.4429 V | 50.72, 50.73 dB | 4.33, 4.33 MHz |

The old deck is that of commit b71b8ef and the new one that of commit e1747ba. Both were run by ngspice on the schematic op-amp, with signoff's model header of each corner in place of the deck's own kit sections, and `make blocks` on commit e1747ba gives the same typical row. The outputs sat 17.8 mV (typical), 38.1 mV (slow) and 4.4 mV (fast) above their level in the filter, but the gain and the unity-gain frequency moved by less than 0.15 dB and 1%. The model bench prints the same agreement for both op-amps, extracted, at every corner.

## Recovery bench met no latched state

The recover bench held the outputs and summing nodes at vdd with .ic, left rst_n high and pulsed it low from 20 to 40 us. .ic holds the nodes for the operating point only, and since the bleed currents of the first entry the latched state is no solution of the circuit. The outputs left vdd within a nanosecond, long before the pulse, so the row read the static common-mode offset of startup at every corner (14.72, 22.0 and 6.25 mV in the CI run of commit 9f36d02).

`make recover-hold` runs the bench without the pulse at each corner (OCAB_RECOVER_HOLD=1). It starts from the same held operating point with rst_n high, and prints how long both output common modes stay within 50 mV of vdd, and the common mode and the battery furthest from vbp over 0.8 to 1 ms.

| Corner | Latch lasted | Common mode from 0.32 vdd | Battery furthest from vbp |
|---|---|---|---|
| typical | 0.85 ns | 19.7 mV, still moving 1.0 mV between the window's halves | -120.0 mV |
| slow | 0.96 ns | 30.5 mV | -280.2 mV |
| fast | 0.83 ns | 6.3 mV | 0.0 mV |

The latch does not hold by itself. As the outputs fall, the first-stage outputs fall with them, and each battery carries that step onto its output PMOS gate. The cut-off diode restores it in far more than the 1 ms record at typical and slow, and within it at 125 C. The common mode hardly shows this, and it would meet the row's 50 mV without any pulse.

A pulse that starts with the transient comes too late as well. In a hand edit of the old bench's deck at typical, with rst_n falling over the first nanosecond of the record, init rose through vdd/2 after 1.35 ns, when both output common modes had already fallen to 1.05 V.

Fix: rst_n is already low in the held operating point and rises at 20 us, so init is asserted when the hold ends. This is the one way for init to meet the outputs at vdd, because the circuit holds no latched state. The bench fails unless both output common modes read within 50 mV of vdd at the first point of the record and init is high there, and it prints the lower common mode as latched_cm_v. It also prints the battery furthest from vbp over the window as recover_battery_mv.

| Corner | latched_cm_v | recover_cm_error_mv | recover_battery_mv |
|---|---|---|---|
| typical | 1.200 V | 14.72 | +0.03 |
| slow | 1.080 V | 22.01 | +0.22 |
| fast | 1.320 V | 6.25 | 0.00 |

These come from `signoff sim signoff/ocab.toml recover --corner CORNER --samples 0` and from `make recover-hold`, both on commit e1747ba.

## Drawn op-amp halves did not match

The first drawn op-amp came from a placer and router in layout/ocab_opamp.tcl. It split each pair's dummies into diffusions of their own, so the A device of every pair held both row ends, it placed every strip A before B, and it gave the nets their trunks in alphabetical order. The summing nodes therefore ran beside the outputs on one side only, and a tone on vdd reached the two halves through different capacitances. `signoff extract signoff/ocab_opamp.toml` and scripts/net_pairs.py on commit 7c304e8 read 98.1 fF on xa against 80.3 fF on xb, and 8.66 fF from inp to outn against 0.20 fF from inn to outp.

Fix: the script now draws one half by hand and places it twice, mirrored about the axis, with the input quad, the tail row, the CMFB and the init inverter on the axis. Every matched row keeps its dummies in its own diffusion, tied to the row's source net with the gate off, and the schematics hold them as devices. The first-stage loads became two fingers each, so that their rows end on vss and not on xa or xb. The CMFB probe of the loop bench, which expected exactly two loads on cmc, now takes the same number of fingers on each side.

### Net pairs before and after

The total extracted wiring capacitance of each net of a differential pair, and the largest couplings against their mirror images, read by `signoff extract signoff/ocab_opamp.toml` and scripts/net_pairs.py. The old drawing is that of commit 7c304e8, and the mirrored one that of commit b8f5bac. The MIM and MOS devices are not counted, only the capacitors of the extraction.

| Pair | Old drawing, A and B side | Mirrored drawing, A and B side |
|---|---|---|
| inp/inn | 35.48, 30.43 fF | 12.17, 12.31 fF |
| xa/xb | 98.09, 80.30 fF | 24.22, 24.30 fF |
| ya/yb | 89.63, 77.73 fF | 43.97, 43.97 fF |
| za/zb | 34.05, 33.99 fF | 11.04, 11.04 fF |
| outp/outn | 69.68, 63.14 fF | 26.71, 26.71 fF |

| Coupling and its mirror image | Old drawing | Mirrored drawing |
|---|---|---|
| inp-outn, inn-outp | 8.660, 0.196 fF | 0.037, 0.037 fF |
| vdd-xa, vdd-xb | 17.262, 0.991 fF | 3.037, 3.182 fF |
| vss-xa, vss-xb | 26.144, 16.466 fF | 9.806, 9.591 fF |
| vbp-ya, vbp-yb | 37.309, 29.425 fF | 23.699, 23.699 fF |

What is left comes from the input quad, whose wiring crosses the axis and can't be an exact mirror image.

## Quad crossings left the supply rejection uneven

A common-centroid quad can't be mirror-symmetric in its wiring, because xa, xb, inp and inn each have to cross the axis. The first mirrored drawing read 76.1 dB of supply rejection at the slow corner and 79.4 dB at typical (`signoff sim signoff/ocab.toml psrr --samples 0` with the drawing of commit b2d9e5a). Its extraction had 7.53 fF from inp to vdd against 7.40 fF from inn, because the inp track ran beside the top row of the quad and the inn track beside the bottom row. A rerun of the typical psrr deck with only that coupling made equal read 92.1 dB.

Fix: each row of the quad lands its gates on the track next to it, so each track carries inp on one side of the axis and inn on the other, and the two nets change tracks at the axis through mirrored jumpers on metal3 and metal4. The same commands on commit 0530470 read 93.4, 89.2 and 95.1 dB at typical, slow and fast. Below the quad the tail track runs between the xb and xa tracks, so that each first-stage output runs beside it for the same length.

## Mirrored drawing against the rules

Two wells of different nets need 1.8 um of p-well between them (NW.b1), and the vdd well of the axis and the vbp well of the battery diodes were 1.5 um apart. The bleeds MKA and MKB moved 0.9 um towards the axis, which leaves 2.4 um. Netgen drops a dummy only when all its terminals share one net, so the dummies on tail, t1 and t2 are matched as devices and must stay in the schematic.

## Late-bias case stopped in the supply ramp

The first whole CI run with the late-bias case (commit b8f5bac) stopped two of the five mismatch samples of iq_branch_mismatch at the slow corner with "timestep too small" on node ibias, 3.9 us into the supply ramp. With no bias current, ibias and vbn hold little more than gate charge, and the bench gave the pin 0.5 pF. Reruns of the two samples' own decks with 2 pF on the pin ran to the end, while a 1 nA leak on the bias source instead of the larger pad left one of them stopped.

First fix: the late-bias case gave the bias pin 2 pF, which a pad with its ESD protection carries. The CI run of commit c42f4a6 then stopped sample 3 in the same way.

Three more attempts on the decks of the five slow-corner samples (`signoff sim signoff/ocab.toml startup --corner slow_1p08V_m40C --samples 5`, commit d3966a3 and edits of it):

| Attempt | Samples that stopped | Where |
|---|---|---|
| as committed: 2 pF, 4 us maximum step | 3 | 229 us, as ready leaves vss, 29 us after the bias arrived |
| 2 us maximum step | 1 | 234 us, at the same point of the hold's release |
| 4 us step, 100 Mohm output resistance on the bias source | 1, 4, 5 | 3.8 to 4.0 us, in the ramp |
| 4 us step, no output resistance, rshunt of 1e12 on every node | 4, 5 of 1, 4, 5 | 3.8 us, in the ramp |

A sample that stops moves with every change of step or node, and the same deck runs to the end when only its stop time is cut. ngspice names ibias in each case, but ibias is the deck's first node after vdd, and in the saved records of sample 4 it sat at 93 uV and moved smoothly up to the stop while the register's flip-flops resolved at 0.4 V of supply. So the name says little about the node that failed to converge.

Fix: the late bias is its own bench, bias_late (`benches/startup.py --late`, since moved into the power_order bench as its case late), which runs at the corners of its row iq_branch_bias_late and over no mismatch samples; startup, whose row iq_branch_mismatch runs over the samples, no longer runs the case. The same command with `bias_late startup` gave iq_branch_mismatch 0.8755 to 0.8785 over the five samples and late_branch_ratio 0.9959 at the slow corner. In the same run, bias_late over the five samples (which `signoff sim --samples 5` runs, though no row asks for it) stopped sample 3, so the case is not known to run over mismatch.

### At the crossings

`make crossings` on commit 81445f7 stopped the late transient at two crossings: slow MOS with fast passives (3.5 us, in the supply ramp) and slow MOS at 1.32 V, -40 C (239 us, as ready leaves vss, 34 us after the bias arrived). The second deck was rerun by hand with ngspice from its run folder:

| Change to the deck | Result |
|---|---|
| maximum step 2, 2.5, 3 or 5 us instead of 4 us | stopped at 239 to 242 us each time |
| trtol 1 | stopped at 239.6 us |
| gmin 1e-11 | stopped at 238.8 us |
| gear of order 1 (maxord 1) | ran to the end, but took 2 minutes against 30 s, and sample 4 of the slow corner stopped at the same point |
| cshunt 1e-17 on every node | ran to the end, but sample 3 of the slow corner then stopped in the ramp |
| 50 fF on ready or on held, an ideal 2.4 pF in place of the hold's cap_cmim, or the ready inverter's length doubled | ran to the end, or stopped 3 us later |

The records up to each stop show only the hold's ramp and ready moving, smoothly, with every other node still. No change of step control reached every deck, and every small change of the circuit moves the stop, so the case stays with its stops at these two crossings, listed in signoff/pending. On commit 196b664, with the drawn bank's extraction in the crossings, the late transient ran to the end at all six crossings, which fits a stop that moves with the circuit rather than a fault of the hold. It runs to the end at the three corners of signoff/ocab.toml, where each run is the same from one CI run to the next.

## Bias arriving after the release of rst_n

With no bias current the PMOS bias line has no current to set it, so vbp sits far above its biased level (0.566 V at the slow corner), and a battery tied or left there while init is high is left too high once the bias arrives. The battery can then come down only through its cut-off diode, which conducts too little at -40 C. This happens whenever the bias reference starts after the power-on reset.

The startup bench has a second case for it. The supply ramps as in the first case and rst_n is released at 100 us, but ibias steps from 0 to 5 uA in 1 us at 200 us. Each output PMOS is read over 0.8 to 1.0 ms after the bias arrives and compared with the held operating point, and the bench prints the ratio furthest from 1 as late_branch_ratio. The record must be steady (0.5% between the halves of the window), init must be high between the release of rst_n and the bias and low in the window.

Without the hold, the slow corner fails this case. Each output PMOS carried 0.099 to 0.115 of its held current 1 ms after the bias arrived, each battery sat 80 to 83 mV above vbp at the end of the window, and the currents still moved by 3.4% between the halves of the window, so the record is not steady either. That run is `signoff sim signoff/ocab.toml startup --corner slow_1p08V_m40C --samples 0` on a copy of commit b1fef46, the bench before the hold, with the bias pin's pad capacitance of commit 7f89121 added. Its late transient stopped with "timestep too small" 3.5 us into the ramp (next section), so its deck was rerun by ngspice with the maximum step cut from 4 us to 0.2 us, which took 23 minutes, and the record was read with the bench's own steps. The same copy read 0.9994 at typical and 1.0000 at fast with steady records, because the diode conducts enough at 27 C and 125 C to reset the battery within the millisecond.

### Fix

The bias cell holds init high inside the IP until the bias is present. A unit copy of MN1 (MS1, 1 uA at 5 uA of ibias) pulls the node sense down against three 0.15/10 um PMOS in series with their gates on vss (0.15 to 0.22 uA), so sense falls once ibias passes 1.2 to 2.1 uA. While sense is high, MDN ties vbn to vss and MUP ties vbp to vdd, so no bias node floats with no bias and every op-amp is off. MDN also takes about 1 uA of an arriving bias, which gives the comparator its hysteresis. Once the bias is present, a 0.15/10 um copy of vbn discharges a 2.4 pF cap_cmim from vdd, and init follows the register's init again when that ramp crosses the next inverter's threshold. The hold adds 0.15 to 0.22 uA to the supply current with the bias present, and a further 0.1 uA while the register's init is high.

| Corner | Release threshold | Hold threshold | Hold time | late_branch_ratio | Late transient |
|---|---|---|---|---|---|
| typical | 1.83 uA | 0.80 uA | 26.4 us | 0.9996 | 31 s |
| slow | 2.10 uA | 0.68 uA | 34.8 us | 0.9958 | 33 s |
| fast | 1.15 uA | 0.87 uA | 25.0 us | 1.0000 | 31 s |

The thresholds come from benches/blocks/bias_op.sp (`make blocks` at typical, by hand with the kit's slow and fast sections) and the rest from `signoff sim signoff/ocab.toml startup --corner CORNER --samples 0`, all on commit f797507. With init held, each battery came within 0.4 mV of vbp 5 us after the bias arrived and within 1 uV after 10 us, in a rerun of the late-bias deck of commit b1fef46 at the slow corner with rst_n held low to 600 us, so the hold of at least 18.5 us at every crossing leaves a margin of about three. At the crossings the release threshold reaches 3.23 uA at ff, 1.32 V and -40 C, because the reference PMOS follows the supply. The other startup figures and the existing checks are unchanged by the hold (iq_branch 0.879 at slow), except that the held operating point carries the hold's current, which moves iq_hold from 0.9521 to 0.9499 at slow and from 0.9996 to 0.9973 at typical (the copy of commit b1fef46 against commit f797507).

### Operating point with init from the hold

The first cut charged the hold's capacitor up from a copy of vbp and built the OR of init_in and the hold as a NOR with a weak pull-up. gmin stepping pulls every weak node towards vss, which in that cut asserted init, so the biased filter found init low only late in the stepping. The trim deck of `signoff sim signoff/ocab.toml startup --corner typ_1p20V_27C --samples 0` on commit 08708ad then failed on its 46th pair ("Transient op failed, timestep too small"), and its 46 operating points took 3.6 minutes against 30 s with the op-amps' init taken straight from the fixture.

Fix: every weak node of the hold (sense, ramp and held) now rests at the level that releases init when it is pulled towards vss. The capacitor is reset to vdd and discharged by the copy of vbn, and the OR pulls held up through two PMOS against a 0.3/10 um copy of vbn, so no stacked node floats. The same 46 operating points then converged in 47 s with no failed stepping, in a rerun of that trim deck with the netlist of commit f797507.

### Step control with no bias current

At the slow corner the late-bias transient stopped with "timestep too small" 3.5 us into the supply ramp, naming ibias, while the register's flip-flops resolved at about 0.38 V of supply. With no current the ibias pin and vbn hold only gate charge, so the smallest disturbance moves them past the convergence tolerance. The circuit without the hold did the same. Once that was passed, the release of the hold failed in the same way, about 33 us after the bias arrived.

Fix: in the late-bias case the bias pin carries 0.5 pF of pad capacitance, as every digital pin already does in the whole-chip benches, and the hold's logic nets carry 5 fF wire-load estimates. The whole late case then runs at every corner. Note that this is step control and not a margin. For the run without the hold at the slow corner, a 2 pF pad, a 1 GOhm leak on the pin and 40 Newton iterations a step each stopped at the same point, and pivrel 0.1 ran for 20 minutes without finishing, so only the shorter step given above got it through. The mismatch samples of the slow corner were not run then; in CI they stopped, and the case became its own bench (see 'Late-bias case stopped in the supply ramp').

## Gate oxide at the slow corner

The kit's ss section also thickens the gate oxide by 4% (toxo and toxovo of 1.04 for both lv devices), which cuts the output PMOS gate tunnelling, the current that pulls the battery above vbp, just where the cut-off diode is weakest. The slow corner therefore hides the worst battery balance. The table gives the floating operating point of the startup bench (init low, gmin 1e-18) against the held one at ss, 1.08 V and -40 C, with the oxide of the ss section stepped towards the typical section's 1.00. Each run is the startup bench's pair of operating-point decks from `signoff sim signoff/ocab.toml startup --corner slow_1p08V_m40C --samples 0` on commit f797507, rerun by ngspice with a copy of the kit's mos_ss section whose toxo and toxovo were set to the value given.

| toxo, toxovo | Held output PMOS | Floating output PMOS | Ratio | Battery from vbp |
|---|---|---|---|---|
| 1.04 (ss) | 4.213 uA | 3.703 uA | 0.879 | +6.3 mV |
| 1.03 | 4.220 uA | 3.609 uA | 0.855 | +7.6 mV |
| 1.02 | 4.226 uA | 3.505 uA | 0.829 | +9.0 mV |
| 1.01 | 4.233 uA | 3.392 uA | 0.801 | +10.6 mV |
| 1.00 (tt) | 4.239 uA | 3.274 uA | 0.772 | +12.2 mV |

iq_branch thus reaches its limit of 0.8 when the oxide is only 1% thicker than nominal, and ss thresholds with nominal oxide read 0.772. That combination lies outside the kit's corners, so no row holds it, and the output stage was not changed for it. More diode conductance at cold is the remedy if the output stage is drawn again.

The fix did not hold. In the next whole CI run (commit c42f4a6) samples 1 and 5 ran to the end, but sample 3 stopped the same way, so the step-control failure moves between samples and is not cured by the pad alone. The row stands in signoff/pending until the hold's weak nodes are given a better-conditioned start.

## Drawn resistor array

layout/ocab_resistors.tcl draws the 86 units and four dummies as one row of 90 identical rhigh segments, each 0.5 um wide with a 136.4 um body, at a pitch of 0.8 um. The P half stands at negative x and the N half is its mirror image about the axis. Counted from the axis outwards, the 43 columns of a half hold the groups in this order, followed by two dummies tied to vss:

- R1 and R2 alternately, nine times each, starting with R1
- R1, R4, R3, R2, R3, R4, R1, with the middle R2 in column 21
- R2 and R1 alternately, nine times each, ending with R1

Every group is symmetric about column 21, so R1, R2, R3 and R4 of one half share that centroid, and a linear gradient along the row cancels in R2 over R3, R2 over R4 and R2 over R1. A gradient still shows up between the two halves, whose centroids are 34.4 um apart, as a differential error and not as a Q error. Each string is chained in series column by column, with its links alternating between the bottom and top heads on metal2 tracks beside the heads. No metal crosses the bodies, so each segment sees only its own capacitance to the substrate and the wiring at its heads. The ports are on metal2 at the outer ends of their tracks, and vss is on the metal1 rails beside the dummies, which join the dummy heads and the substrate taps above and below the row.

![The whole array, and below it the top of the P half about its centre column with the group of each column. Drawn by make layout-plot on commit e4feed8.](ocab_resistors_layout.png)

`signoff run signoff/ocab_resistors.toml` on commit f54b6aa passes drc, lvs, pex and the ratio row, and the LVS check reports 11108 um2. Its planted fault straps one R3 unit across in each half, and the ratio row reads 100% on that extraction.

### R2 over R3 at each corner

The bench drives the two halves in opposite phase from sources at the loop common mode (0.32 vdd) and holds every other end at that level. For the DC ratio it steps the driven ends by 10 mV, and for the phase it takes the current into each summing node at 12 kHz. The phase is that of R2's transfer impedance over R3's, so a positive value means that the current of the long R2 string lags that of R3. Both halves read the same to four decimals, and the table gives the worse one. The runs were `signoff sim signoff/ocab_resistors.toml resistors --corner C --samples 0 -j 1`, with `--schematic` added for the schematic's column, on commit e4feed8.

| Corner | R2/R3, extracted | Phase at 12 kHz, extracted | Phase at 12 kHz, schematic |
|---|---|---|---|
| typ_1p20V_27C | 9.5000 | 1.520 deg | 1.484 deg |
| slow_1p08V_m40C | 9.5000 | 2.210 deg | 2.158 deg |
| fast_1p32V_125C | 9.5000 | 0.906 deg | 0.885 deg |

Without mismatch the DC ratio can't move from 19/2, because the units are identical and the extraction adds capacitance only. The wiring at the heads adds about 2.4% to the phase. Twenty mismatch samples at typical (`--samples 20 -j 2`, same commit) read R2/R3 from 9.389 to 9.567 with a sigma of 0.0525 (0.55%), and the worse half of one sample lay 1.16% from 9.5. The two-unit R3 sets most of that spread, so the ratio row holds only without mismatch, and it carries no samples.

## Drawn passives in the filter

### Resistor array on its extraction

With the extracted array in signoff/ocab.toml (CI run of commit c66e425), the chip bench at slow_1p08V_m40C had not finished after its 30 minutes. The extraction keeps the body of each of the 90 rhigh segments as a net of its own, tied to ground through 1e15 ohm, and those 90 nets carry 1.40 of the array's 1.48 pF. A 0.5 ms cut of that chip deck, run by hand with the bank's schematic, took 245 s with the extracted array against 76 s with the array's schematic. With every capacitor under 0.1 fF taken out of the extracted array it took 77 s, and with all of its capacitors taken out also 77 s, so the many small couplings to the floating bodies set the step. Because the bodies float, their capacitance to the substrate does not load the resistors either, so the phase at 12 kHz that benches/resistors.py reads from the extraction is not the drawn array's.

Fix, for now: signoff/ocab.toml keeps the array's schematic, and the item stands in signoff/pending. The trim bench on the extracted array (`signoff sim` of signoff/ocab.toml with the array's layout key added, on commit cbae94e) stands in:

| Corner | Pair | f0, schematic array | f0, drawn array | Q, schematic | Q, drawn | Peak gain, schematic | Peak gain, drawn |
|---|---|---|---|---|---|---|---|
| typ_1p20V_27C | (5,4) | 11.94 kHz | 11.95 kHz | 10.14 | 10.10 | -0.28 dB | -0.31 dB |
| slow_1p08V_m40C | (1,0) | 11.82 kHz | 11.82 kHz | 10.53 | 10.47 | -0.15 dB | -0.20 dB |
| fast_1p32V_125C | (14,13) | 12.14 kHz | 12.14 kHz | 9.76 | 9.74 | -0.43 dB | -0.45 dB |

The schematic columns come from the CI run of commit 1dfa38b. The drawn array leaves f0 where it was, lowers Q by up to 0.6% and the peak gain by up to 0.05 dB.

### The filter on the drawn bank

The CI run of commit 1dfa38b simulated the filter with the schematic bank and resistor array, and the CI run of commit a3fb6d6 with the extracted bank and the array's schematic:

| Corner | Pair, schematic bank | Pair, drawn bank | f0 | Q | Peak gain |
|---|---|---|---|---|---|
| typ_1p20V_27C | (5,4) | (4,4) | 11.94 to 12.17 kHz | 10.14 to 9.68 | -0.28 to -0.28 dB |
| slow_1p08V_m40C | (1,0) | (0,0) | 11.82 to 12.34 kHz | 10.53 to 9.81 | -0.15 to -0.13 dB |
| fast_1p32V_125C | (14,13) | (14,13) | 12.14 to 11.97 kHz | 9.76 to 9.74 | -0.43 to -0.43 dB |

The tracks that cross every unit raise C(0) by about 3%, so each corner's walk moves down by one code sum or keeps its pair with a lower f0. At the slow corner the search now takes the lowest pair, (0,0), at 12.34 kHz, 0.14 kHz inside the limit, so the bank has no code left for an RC product larger than the slow corner's. Q falls by up to 7%. The pair changed at the same time, and the cause was not traced further. Every row stays met.

### Trim bank on the output, latched start

The bank drawn on commit 58d6519 puts every bottom plate on the integrator's output (a), as one Metal5 sheet, and passes signoff/ocab_capbank.toml alone. In the filter it broke the recovery bench. recover holds both outputs and summing nodes at vdd for its operating point, which the previous drawing allowed. With the bottom plates on a, each off unit's switch node hangs on its top plates' series resistance, and the off-unit short, an NMOS, cannot conduct with both its ends at vdd. The operating point then failed gmin and source stepping, and ngspice fell back to a transient operating point with the outputs at 0.388 V, so nothing latched was presented (CI run of commit c66e425, and by hand at typical). The same deck with only the bank's plates turned back found the latched state, and with gmin 1e-10, itl1 1000 or gminsteps 50 it still failed. The bank was taken out of the product (commit cbae94e) while its shorts were repaired. Fix: each off-unit short and each switch has a PMOS in parallel, so both conduct over the whole output range (commits b92c58e and a22f370, and the bank's own section below), and the bank is back in signoff/ocab.toml.

## Drawn capacitor bank

layout/ocab_capbank.tcl draws the bank as a 5 x 5 core of 30.28 um cap_cmim sites on a 31.6 um pitch. B0 sits in the centre, B1 on either side of it and B2 on the four diagonal neighbours. B3 and the six C0 units share the outer sites in two crossed patterns, so every group has its centroid in the centre. C0F takes one core corner and full dummy units take the other three. A ring of dummy strips closes the array, 6 um deep and as long as the edge of the unit each one faces, so every edge unit sees the same gap and plate edge as an inner one. Both plates of every dummy are on a.

![Drawn capacitor bank](ocab_capbank_layout.png)

The core with its groups, the ring of dummy strips, the TopMetal1 buses and the switch block below them, from `make doc/ocab_capbank_layout.png` on commit a22f370.

Every bottom plate is on a, one Metal5 sheet under the whole array, so the plate's load to the substrate sits on the op-amp output. Each unit takes its top plate up through one TopVia2 to a TopMetal2 track, and every column carries the same five tracks (b, n3, n2, n1, n0) down to the TopMetal1 buses, so every unit has the same metal over it and the same connection. The switches, the shorts and the inverters are placed below the buses, one column a bit, with the PMOS of each switch and short in a row of their own under the inverters. The binary units' plates were swapped from the schematic of the first cut. The operating point now converges with the bottom plates on a, because the shorts give each switch node a DC path. The entry on the bank's operating point above dates from before the shorts. The block deck benches/blocks/capbank_ac.sp, run by hand at typical on the swapped schematic, converged and read zero plate failures.

C0 keeps its odd capacitor C0F (19.42 um square, 0.41 Cu). C0 is 6.41 Cu, and no small unit count makes that fraction. Six or seven units would move the low end of the span to 0.552 or 0.644 Cn against the 0.59 Cn of the datasheet, and the second misses the 0.625 Cn needed. C0 sets only the offset of C(k), so the odd capacitor's own edge ratio does not enter the steps.

The cell covers 37026 um2, as the LVS check reports it (36536 um2 before the PMOS row), against the 20000 um2 that the architecture's 0.08 mm2 gives each of the four banks. The capacitor area of one bank alone is about 19700 um2, so the budget holds no room for spacing, dummies or switches. The 6 um strips in place of a ring of full dummy units save about 21000 um2 a bank.

### Extracted steps

The bank's bench drives a with AC 1 and holds each of 16 banks' b at 0.32 vdd, one bank a code, and reads C(code) from the current into b at 12 kHz. The table gives the step furthest from the mean step at each corner, from `signoff run signoff/ocab_capbank.toml -j 1` on commit a22f370 (`SIGNOFF PASS`, drc, lvs with 49 devices, pex and the DNL row).

| Corner | C(0) | Mean step | Worst step | DNL |
|---|---|---|---|---|
| typ_1p20V_27C | 9.147 pF | 1.374 pF | 0 to 1 | +0.088 Cu |
| slow_1p08V_m40C | 10.027 pF | 1.511 pF | 0 to 1 | +0.080 Cu |
| fast_1p32V_125C | 8.269 pF | 1.237 pF | 0 to 1 | +0.097 Cu |

Commit 34e238c, before the PMOS, read 9.145, 10.024 and 8.266 pF for C(0) with the same steps. The lower a and b rails of the PMOS row add the 3 fF.

The steps stay well inside the 0.25 Cu limit. Their error comes from the tracks that cross the units of the other bits. The extraction puts 20 to 100 fF between each pair of switch nodes and between each switch node and b, and a coupling counts between a and b only while one of its nets is on and the other off. The same couplings raise C(0) by about 0.29 pF, 3.3% above the schematic's 8.85 pF at typical, so the span now reaches about 2.5% below the 0.625 Cn needed, where the schematic left about 5%.

### Switch nodes with both plates at vdd

The recover bench of the whole filter starts from an operating point with both outputs and both summing nodes at vdd. With the bank of commit 58d6519, an off unit's node was held to a by the NMOS short MH alone, and an on unit's node to b by the NMOS switch MS alone. Neither conducts once both of its ends sit near vdd. The operating point then failed gmin and source stepping, and ngspice fell back to a transient operating point with the outputs at 0.388 V at typical, so the bench found nothing latched. At the slow corner the transient operating point stopped on "timestep too small".

Fix: a PMOS of 0.15/1 um, body on vdd, is placed in parallel with each of the eight NMOS. MHP is gated by the bit and joins the switch node to a, and MSP is gated by the complement and joins it to b. Each one conducts where its NMOS partner has no gate drive. They are long for the same reason as the shorts, since an off device sits across the integrating capacitor. They share one row in the n-well under the inverters, which the inverters' own n-taps tie to vdd, with a second a rail and b rail below it. The PMOS short alone (commit b92c58e) repaired every off unit, but an on unit still lost its path, so the PMOS switch followed (commit a22f370).

benches/blocks/capbank_high_op.sp holds a and b of one bank at code 0 and one at code 15 at vdd, each through 1 MOhm, and reads every switch node against vdd in the operating point. It counts as a failure every node more than 10 mV from vdd. The slow and fast rows come from the same deck with the slow or fast kit sections, supply and temperature put in by hand, and every run uses the schematic netlist of the commit named.

| Bank | Corner | Worst node, code 0 | Worst node, code 15 | Failures |
|---|---|---|---|---|
| NMOS only, commit 58d6519 | typical | -40.7 mV | -44.9 mV | 8 |
| NMOS only, commit 58d6519 | slow | -0.42 mV | -0.25 mV | 0 |
| NMOS only, commit 58d6519 | fast | -2.26 mV | -2.75 mV | 0 |
| PMOS short, commit b92c58e | typical | -0.040 mV | -16.0 mV | 2 |
| PMOS short, commit b92c58e | slow | -0.085 mV | -0.34 mV | 0 |
| PMOS short, commit b92c58e | fast | -0.25 mV | -0.42 mV | 0 |
| PMOS short and switch, commit a22f370 | typical | -0.040 mV | -0.037 mV | 0 |
| PMOS short and switch, commit a22f370 | slow | -0.007 mV | -0.006 mV | 0 |
| PMOS short and switch, commit a22f370 | fast | -0.25 mV | -0.21 mV | 0 |

The extracted netlist of commit a22f370 from the sign-off run reads -0.038, -0.006 and -0.22 mV at worst in the same deck, with no failures. The plates themselves sit up to 0.24 mV below vdd at the fast corner, where the leakage through 1 MOhm is largest.

The whole filter's recover bench was run with `signoff sim signoff/ocab.toml recover --corner CORNER --samples 0 -j 1`, each time with the bank netlist of the commit named in build/netlist.

| Bank | Corner | Operating point | latched_cm_v | recover_cm_error_mv |
|---|---|---|---|---|
| commit 58d6519 | typical | transient | 0.388 V, bench fails | not measured |
| commit 58d6519 | slow | transient, stopped on timestep too small | no record | not measured |
| commit b92c58e | typical | source stepping | 1.200 V | 4.03 |
| commit b92c58e | slow | transient, stopped on timestep too small | no record | not measured |
| commit b92c58e | fast | dynamic gmin stepping | 1.320 V | 1.12 |
| commit a22f370 | typical | dynamic gmin stepping | 1.200 V | 4.03 |
| commit a22f370 | slow | dynamic gmin stepping | 1.080 V | 8.86 |
| commit a22f370 | fast | dynamic gmin stepping | 1.320 V | 1.12 |

benches/blocks/capbank_ac.sp, run by hand at typical on commit a22f370, still reads no plate failures, switch resistances of 7.62, 7.52, 7.76 and 14.11 kOhm per Cu and C of 8.850, 15.751 and 29.552 pF at codes 0, 5 and 15, as at commit 58d6519. In the same deck with the fast sections put in by hand, the quality factor of the admittance at codes 0, 5 and 15 is 36151, 3709 and 1687 against 36159, 3702 and 1684 without the PMOS, so their leakage costs nothing measurable.

## Hold that missed two power-up orders

The hold of commit 7be9455 charged its timing capacitor only while the bias was absent. A bias that was already there when rst_n was released never let it charge, so init followed rst_n alone, and a bias that rose slowly was still rising when the timer ran out. Both leave each battery above the settled vbp, and at -40 C the cut-off diode does not bring it back within milliseconds.

The power_order bench runs both orders at the slow corner. The before rows come from a copy of commit d5de977 whose bias netlist had the old hold put back by hand (MR2 driven by present, one discharge device and one capacitor), run by `signoff sim signoff/ocab.toml power_order --corner slow_1p08V_m40C --samples 0`, whose decks did not yet drive the input pins (see below). The after rows come from the same command on commit b79216c.

| Order at the slow corner | Hold | init released | Each output PMOS against its held value |
|---|---|---|---|
| ibias 2.2 uA at 6 us and 5 uA at 30 us, rst_n released at 20 us | old, 0.5 pF on the bias pin | 24.5 us | 0.427 |
| same | old, 2 pF on the bias pin | 33.7 us | 0.983 |
| same | new | 235.4 us | 0.996 |
| rst_n released at 100 us, ibias ramping from 0 to 5 uA over 200 to 400 us | old | 338.6 us | 0.676 |
| same | new | 523.0 us | 0.996 |

The design review's own runs of these orders read 0.733 and 0.675. With 2 pF on the bias pin, as the old late-bias case had, the comparator saw the early bias only after the timing capacitor had charged during the supply ramp, so the old hold ran by chance. The bench therefore gives the pin 0.5 pF, the pad capacitance of every digital pin. The old hold's ramp run stopped on "timestep too small" at ibias at 282.7 us with 4 us steps, so its deck was rerun by hand with 2 us steps.

### Fix

The timer now starts from the last of three releases. A NOR of absent, init_in and sleep (MG1 to MG6) drives MR2, so the capacitor is held at vdd while the bias is absent, the register's init is high or pd is high, and discharges only once all three have ended. Three 0.15/10 um copies of vbn in series (about 20 nA) discharge two 40 um squares (4.8 pF), which makes the hold 158 us at typical, 211 us at slow and 158 us at fast (benches/blocks/bias_op.sp, `make blocks` at typical and by hand with the kit's slow and fast sections, commit 6ed7a42). The discharge current follows ibias, so a reference that is still rising also stretches the hold, and a 200 us ramp ends about 120 us before the release at the slow corner. `make ramp-limit` finds the longest ramp that still meets the row. On commit f75147e it found 766 us (0.812), with 800 us missing at 0.798, in 8 runs and about 20 minutes, so the datasheet allows 750 us. Longer ramps fail because the hold ends while ibias is still well short of 5 uA, and the battery is then left above the settled vbp, as before the repair.

### Step control at the hold's release

With 0.5 pF on the bias pin the first runs stopped on "timestep too small" at ibias, once at the hold's release at 234.5 us and once at the entry into power-down at 600.4 us, each only with some print steps. The edges of held and sleep reached vbn through the gate overlap of MO5 and of the power-down switch, which sat on vbn then. A 0.6 pF cap_cmim on vbn (CVBN) and the power-down switch moved onto the bias pin (MPN) let every case run at the slow corner with 2 us steps. Each change alone let the power-down case run, as did a 2 pF pad, a longer MPN or 1 us steps. In `make crossings` on commit a1cc732 the 200 us ramp at ss, 1.32 V, -40 C still stopped at 323.3 us, as the comparator tripped, again at ibias. Its deck ran through with 1 us steps, with cshunt of 1 fF and with trtol of 1, each by hand, and the whole bench at that crossing with 1 us steps. With 1 us steps the power-down case then stopped at typical at 600.36 us, as pd clamped the bias pin, and that deck ran through with cshunt of 1 fF, trtol of 1, a 1 um long MPN or a 2 pF pad, each by hand. With 1 us steps and 1 fF on every node the bench ran whole at the three corners and at ss, 1.32 V, -40 C, but the dropout case then stopped 4.1 us into the supply ramp at slow MOS with fast passives, again at ibias. That deck ran through with trtol of 1, without the 1 fF or with a 2 pF pad, and stopped at the same point with 0.5 us steps. The bench now takes 1 us steps with trtol of 1, which every one of these decks passed, and it then ran whole at the three corners and the six crossings (`signoff sim` on commit b79216c). ngspice named ibias each time, one of the deck's first nodes, which as noted under 'Late-bias case stopped in the supply ramp' says little about the node that failed. Note that this is step control, not a margin of the circuit.

The first CI run of this work, on a fresh clone of commit 0abd118 (1025 s), then failed on two more stops. startup stopped in the slow corner's mismatch sample 2 at 3.94 us, 0.43 V into the supply ramp, where a record of every node up to the stop shows the register's flip-flops resolving. power_order's power-down case stopped at the slow corner at 600.39 us, as pd crossed 0.42 V and the pd buffer began to switch, on the first run after the divider switch was lengthened. Both decks, rerun by hand from the CI folders, ran through with cshunt of 1 fF, and the startup deck also with trtol of 1. Both benches now give every node 1 fF, and power_order keeps trtol of 1. With that, startup ran at the three corners and the slow corner's five mismatch samples, and power_order at the three corners (`signoff sim` on commit b3b1ba4).

### Input pins left undriven

The first power_order bench left the fixture's input drivers (drvp, drvn) out of its decks, so the input pins reached only the summing nodes through R1 and sat wherever those did. The stop in the supply ramp above named drvp at first, which showed it. The decks now drive both pins at the input common mode, and the whole-chip transient refuses a deck in which no voltage source drives drvp and drvn. Rerun with them at the slow corner, the orders read 0.996 instead of 0.998, and the wake error 8.6 mV instead of 8.3 mV. The after rows of the table at the top of this section and the power-down figures below come from runs with the drivers.

## Power-down

pd, buffered in the bias cell onto sleep, turns the filter off. MPN takes the bias pin to vss, so vbn falls to a few mV and the hold sees the bias as absent, which asserts init and lets MUP take vbp to vdd. Every mirror, both op-amps with their CMFB and the hold then carry no current. MVS opens the top of the vcm divider, and two NMOS clamps in each output pair (ocab_clamp) hold bpp, bpn, lpp and lpn at vss, because with the output stages off the outputs would otherwise float. The register is not touched, so it keeps its word. On the release of pd the bias returns and the hold runs its full time, as for a bias that arrives.

The divider switch MVS was first drawn 2u/0.13u. In `make crossings` on commit 44ce7a6 its leakage at ff MOS, slow passives, 1.32 V and 125 C held vcm at 10.2 mV in power-down, against the bias deck's 10 mV, which asks that the divider be open. At 4u/0.5u it holds vcm at 2.0 mV there and 0.007 mV at typical, and vcm sits 0.6 mV low in operation (vcm_ratio 0.31951 at typical against 0.31974). The bias deck then met at all six crossings (`signoff sim crossings/ocab_crossings.toml bias` at each).

At the slow corner on commit b79216c the chip draws 1.07 nA from vdd in power-down, with the reference still on and fed from its own supply, the outputs sit within 0.04 mV of vss, and 1 ms after pd falls the output common mode is 8.6 mV from 0.32 vdd. The figures at every corner are in doc/datasheet.md.

## Gain steps

gain1 and gain0 switch branches of 20, 10 and 5 rhigh units, the unit of the resistor array, in parallel with R1 (20 units). Each branch ends in a transmission gate at op-amp 1's summing node, where an on switch carries only the branch's signal current and sees no swing. Branch A closes at codes 1 to 3, B at 2 and 3 and C at 3, so the input conductance is 1, 2, 4 and 8 times R1's and the peak gain steps by 6.02 dB. The cell is ocab_gain (schematic only), so the drawn array stays as it is.

### Span

The steps span 0 to +18 dB, not -12 to +6 dB. The drawn array's R1 stays the 0 dB branch and always conducts, so every branch can only add conductance. An attenuating step would need a switch inside the drawn R1 and a string of 80 units on each side for -12 dB, 220 new units a side against 35 for 0 to +18 dB, about 0.03 mm2 of rhigh against the 0.02 mm2 that the architecture gives all the resistors, and it would raise the input-referred noise by the same factor as it cuts the gain.

The cost is headroom at the top step. The summing node sits at vcm plus the input's common-mode offset from vcm times G1/(G1 + G2 + G3), a twelfth at 0 dB and 0.42 at +18 dB. The architecture's estimate left 0.585 V for the PMOS pair and its tail at the slow corner, 1.08 V, with a 0.7 V input, against about 0.65 V needed. The gain bench's common-mode sweep (`make gain-steps` on commit 08fbe10) reads the summing node at 0.499 V there and finds each step's peak gain within 0.1 dB of its value at 0.6 V from 0.2 to 0.9 V of input common mode, at every step and corner. The input pair runs in weak inversion, so it needs less than the estimate. A 0.5 Vpp output tone at f0 on the +18 dB step with the input at 0.7 V gives -91.8 dB of THD at the slow corner (`OCAB_INPUT_CM=0.7 signoff sim signoff/ocab.toml gain_thd`, commit 08fbe10).

### Input pass gate

The first common-mode sweep at the slow corner (commit 42937e2 with the sweep added) found the +18 dB step 0.24 dB low at 0.5 V of input common mode (17.659 dB against 17.895 dB at 0.6 V) and the +12 dB step 0.15 dB low. The test mux's input pass gate, 0.5/0.3 NMOS with 2/0.3 PMOS, reads up to 21.4 kOhm at ss, 1.08 V, -40 C in the middle of the input range (benches/blocks/testmux_ron.sp by hand with the kit's slow sections), and at +18 dB each input sees only R1/8, 1.1 MOhm. The gate was sized against R1 alone. Both the pass gate and the injection gate, which must match it, are now 2/0.3 and 8/0.3, at most 5.05 kOhm over 0.3 to 0.7 V at the slow corner and 1.58 kOhm at typical. The +18 dB step then stays within 0.04 dB from 0.2 to 0.9 V at the slow corner.

### Switch resistance

benches/blocks/gain_ron.sp closes every branch with the summing node swept from 0.3 to 0.5 V and reads each switch's share of its branch. At typical (`make blocks`) a switch reads at most 2.93 kOhm, and the steps lose 0.0014, 0.0036 and 0.0076 dB to their switches. Run by hand with the kit's slow sections at 1.08 V and -40 C it reads 11.1 kOhm and 0.0054, 0.0136 and 0.0285 dB, and with the fast sections at 1.32 V and 125 C 3.1 kOhm and at most 0.008 dB (commit 42937e2). Each off branch follows its input within 0.004 mV at typical and 0.87 mV at the fast corner, 125 C, where the off switch's leakage flows through the string.

### Operating point at ss, 1.08 V, 125 C

With the gain cell in place the trim search's operating point failed at the crossing of slow MOS, 1.08 V and 125 C ("Transient op failed, timestep too small" after gmin and source stepping), in the gain bench and in the trim bench alike, where the trim bench had met at that crossing before. The node voltages went to NaN, and the first warnings came from the kit's rhigh model in the off branch strings (V(i1,c) greater than vmax). With ideal resistors in those strings, or with the old pass gate, or with no gain cell, the deck converged, as it did with ngspice's rshunt, a larger itl1 for one pair but not for another, or 1 TOhm on any of several nodes. An off branch reaches its far end only through its string, so Newton's steps can carry those nodes far from any real level. Every whole-filter deck now gives the six far ends a .nodeset at the input level, which ngspice releases before it solves the operating point again, so a deck that converged before gives the same figures. The trim and gain benches then met at that crossing (`signoff sim crossings/ocab_crossings.toml` on commit 380360c: f0 11.72 kHz, Q 10.04, gain_step -0.129 dB, gain_q 9.87). A park switch on the idle test bus also let one of the failing decks converge but not the next, and it was dropped, because a shared test bus must stay high-impedance while it is idle.

The gain bench and the gain cell's deck met at the other five crossings on commit 08fbe10 (gain_step -0.153 to +0.021 dB, gain_q 9.46 to 10.19). The whole crossings run was not repeated.

### Model

The model takes gain[1:0]. Step k multiplies its bandpass input coefficient, PEAK_GAIN/Q = -G1/(w0 C1), by R1 of step 0 over R1 of step k, read from a block run of the array with the gain cell and its switches, and adds the loss of op-amp 1 on the added conductance to 1/Q. Writing the summing node's KCL with v_s = -v_out/A gives op-amp 1's damping as a1 (G1 + G2 + G3)/(w0 C1) - b1 and op-amp 2's as a2 G4/(w0 C2) - b2, where the model had taken both conductance factors as 1. Op-amp 1's factor is about 1.2 at 0 dB and 1.9 at +18 dB. With the factors the model's Q error at the 0 dB step grew from 0.53% to 0.77% at typical (9.611 against 9.685). The transistors lose 0.61% of Q from step 0 to step 3 at typical and 0.34% at slow, against the model's 0.80% and 0.71%, so the open-loop bench's a1 overstates op-amp 1's loss in the filter by about a quarter at typical and by half at slow. The model's peak gain then reads 0.03 to 0.07 dB low at typical and 0.17 to 0.19 dB low at slow (model bench on the branch that added the steps, commit df37216).

## Op-amp loops with init high

While init is high, both op-amps run closed in their reset configuration. MR1 and MR3 close from each output to the opposite summing node, and MSA and MSB tie each battery node to vbp. That lasts for the whole hold after every power-up, reset, bias return and wake, and for as long as rst_n is held low. The loop bench measured both loops with init low only, so no row held them there. With the reset rows added, `signoff sim signoff/ocab.toml loop` on commit fe536ce read 28.5 deg differential and 41.1 deg CMFB at the fast corner, and 50.0 deg differential at typical, against 55 and 45 deg. The slow corner read 95.3 deg.

The battery tie was the cause. MSA and MSB were 0.5/0.13 um PMOS switches driven with their source at vbp and their gate at vss, so their gate drive is vbp itself, 0.97 V at the fast corner and 0.57 V at the slow corner. In AC runs of the loop bench's reset decks of commit fe536ce, the battery node at the fast corner followed the first-stage output only above 22 MHz, so the 1.85 pF battery loaded that output to vbp, an AC ground, far beyond the loop's crossover, and the output stage drove with its NMOS alone. At the slow corner the same corner lay at 0.89 MHz. The reset switches play no part, because the bench breaks their path at the output pins.

Fix: MSA and MSB are 2 um long, which keeps their resistance far above the battery's reactance at the crossover. Each length below was tried on both op-amps in netlist variants of the loop bench's decks of commit fe536ce at the fast corner.

| MSA, MSB | Differential | CMFB |
|---|---|---|
| 0.5/0.13 um | 28.5 deg | 41.1 deg |
| 0.5/1 um | 63.5 deg | 55.5 deg |
| 0.5/2 um | 67.9 deg | 57.9 deg |
| 0.5/4 um | 67.5 deg | 58.6 deg |
| 0.5/8 um | 66.1 deg | 58.6 deg |
| 0.5/16 um | 64.8 deg | 58.5 deg |

Longer switches give back some of the differential margin, as the battery node then begins to follow the first-stage output below the crossover. At 2 um the corner of the battery node against the first-stage output lies at 0.40 MHz at the slow corner, a time constant of 0.4 us against the 211 us hold, so the battery is still set within the hold. The switch stands beside the battery diode in the vbp well, its gate pad towards the axis, and the cell keeps its area, DRC and LVS.

The CI run of commit f334c11 reads, with init high, 79.7, 93.8 and 67.4 deg differential and 66.5, 76.8 and 57.4 deg CMFB at typical, slow and fast, the worst op-amp of each. The loop bench at the six crossings (`signoff sim crossings/ocab_crossings.toml loop` on the same commit) reads at least 67.06 deg differential and 57.70 deg CMFB, both at fast MOS, 1.08 V, 125 C. The integrating loops moved by at most 0.06 deg, and the rows that hang on the battery's set in the hold held: iq_branch 0.8792 (0.8791 before), iq_branch_power_order 0.9933 (0.9960), recover_battery 0.33 mV (0.19 mV), all at the slow corner.

## CI past the run time-out on two cores

.ci/run on commit e675c1e failed on a machine with two cores after 4041 s, at the filter's spec check, where the same design had passed in 2650 s on eight cores (CI run of commit f334c11). The same CI on a fresh clone held to two cores with taskset showed the cause: signoff stopped the chip bench at slow_1p08V_m40C at its time-out of 30 minutes a run, before ngspice had written its record. Alone on eight cores that bench took 1421 s. The test register holds 1140 of the chip's 1548 transistors, and every whole-chip bench carries it.

Fix: the steady-tone benches (chip, thd, gain_thd, im3) solve with ngspice's KLU, through the klu argument of benchlib.chip_transient. In a second two-core run, on commit 197625b, where every whole-chip bench used KLU, the chip bench took 815 s at slow_1p08V_m40C and thd 538 s, against 1182 s for thd without KLU in the first two-core run beside it. That run stopped in its turn on power_order at typ_1p20V_27C, whose first case took 756 s: over a power-up KLU is the slower, 148 s against 40 s for the first 0.2 ms of that case's deck, with 1203 time points against 991, run side by side. The power-up benches (power_order, startup, recover, supply_step) therefore solve as before. On 0.5 ms of the im3, thd and chip decks at typical and fast, KLU was 9 to 12% faster with the same time points.

In the eight-core CI run of commit 77868db, which keeps KLU to the steady-tone benches, the chip bench took 532 s at slow_1p08V_m40C against 1308 s in the CI run of commit f334c11, power_order 582 to 603 s, and the longest run was im3 at typical with 684 s; the whole run took 1934 s against 2650 s. Every row's figure lies within 3e-4 of its value in the run of commit f334c11, and the power-up benches' figures are the same. That run was not repeated on two cores.
