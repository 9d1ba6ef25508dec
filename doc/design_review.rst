OCAB design review
==================

The plan was reviewed twice before design work by reviewers who had no part in it. They worked concrete cases through it by hand and reported only faults they could show. Findings R1 to R10 come from the first review and S1 to S6 from the second. The first cut was then reviewed as a whole circuit (F1 to F5), and the changes that repair it (a new bank, new init switches, a new output stage) were reviewed once more before they were built (G1 to G3). The test register's frame rules, the real-number model and their benches were reviewed before they landed (H1 to H3). The signed-off design was then read again as a whole, netlists, layout script, extraction, benches and model (K1 to K8), and the mirrored op-amp with the init hold once more (L1 to L8). The benches named here are those in signoff/ocab.toml unless another file is named.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fast corner with the bus selected onto an op-amp through a 1 to 3 kOhm gate. The output carries 13 pF and the margin falls to 35 to 52 degrees.
     - serious
     - Each tap is a gate in series with a 100 kOhm rhigh, so the bus pole sits near 160 kHz.
     - loop (pm_op1, pm_op2) and opamp_loop in signoff/ocab_opamp.toml, each with the bus selected onto the op-amp under test, at every corner.
   * - R2
     - Slow corner with a 0.9 V input common mode leaves 8 mV of headroom for the PMOS input pair.
     - serious
     - vcm is 0.32 vdd and the input range is 0.3 to 0.7 V.
     - Every bench drives a 0.6 V input common mode. `make crossings` repeats trim and thd at a 0.7 V input at the three slow-process crossings (doc/crossings.md, commit f63f890), all met.
   * - R3
     - A 0.5 Vpp start-up burst moves the class-AB stage by 0.3 uA, so idd_ratio reads 1.00 for any battery.
     - serious
     - A 2 Vpp differential burst with the bus on the bandpass, and the reference operating point taken with init high.
     - startup (iq_hold). The run fails unless the burst clips the bandpass output.
   * - R4
     - At -40 C the cut-off diode passes femtoamperes, and the output PMOS gate tunnelling moves the battery node.
     - serious
     - idd_ratio also compares the operating point with init low, solved with gmin at 1e-18, and startup prints each battery node against vbp. The diode and the init switch sit in a well tied to vbp, so no junction to vdd leaks onto the node.
     - startup at the slow corner. iq_hold holds there (0.88), but one output branch falls to 0.62 of its held value (S3), so the balance is still open.
   * - R5
     - Slow corner, rst_n released during the ramp or vdd stepped by 0.12 V. The battery keeps its old voltage for seconds.
     - serious
     - rst_n holds init until vdd has settled, and the datasheet asks for a new rst_n pulse after a supply step.
     - `make supply-step` at ss, 1.08 V, -40 C with a late release, a 0.12 V step each way and a second rst_n pulse (doc/design-notes.md, commit 69dde7a). The datasheet quotes its figures.
   * - R6
     - Code (0,0) gave 12.50 kHz at the slow corner, 4% margin instead of 5%.
     - minor
     - C0 = 0.59 Cn, and each bank switch is sized at the corner where it is on.
     - trim at the slow corner, which picks (1,0), one code in from the end.
   * - R7
     - Going from injection to a tap closed the tap while the tester still drove the bus.
     - minor
     - The mux drivers open a path faster than they close one, and the tester writes 000 between a tap and injection.
     - benches/blocks/testmux_ron.sp (open before close at each corner) and chip, which writes 000 between codes. The logic bench is not built yet.
   * - R8
     - At 10 pF the resistors alone gave 122 uV of the 150 uV noise budget.
     - minor
     - C = 15 pF.
     - noise (stretch).
   * - R9
     - Split pairs differ in f0 only by numerical residue, so the tie rule never fired.
     - minor
     - Pairs within 0.1% count as tied and the one with Q nearer 10 wins.
     - tests/test_meas_trim.py with known tables of pairs, ties in both orders.
   * - R10
     - The area budget was short.
     - minor
     - 0.17 mm2 in all. No row limits area.
     - The drawn op-amp's area, 9303 um2 from the LVS check of signoff/ocab_opamp.toml. The banks, resistors and the rest stay schematic, so the whole area is not known yet.
   * - S1
     - 1.08 V, -40 C, all four outputs near vdd after a supply dip. The PMOS input pairs are off, nothing pulls the first-stage outputs up, and rst_n only resets the batteries.
     - serious
     - A 0.5 uA PMOS bleed into each first-stage output turns the output NMOS on whenever the input pair is off, and init pulls every op-amp output and summing node to vcm.
     - recover (project row recover), which holds the outputs and summing nodes at vdd in its operating point with rst_n already low, fails unless init meets them there, and reads the common mode after the pulse, at every corner. `make recover-hold` shows that without a pulse the outputs leave vdd within 1 ns (doc/design-notes.md).
   * - S2
     - With the typical trim pair the 2 Vpp burst gives about 0.2 Vpp at the bandpass output at the slow and fast corners, so the battery diode never conducts.
     - serious
     - startup searches the trim first, drives the burst at the trimmed f0 for whole periods, and fails unless the bandpass output comes within 0.15 V of a rail.
     - startup at every corner.
   * - S3
     - iq_hold uses the total supply current, so it passes with 47% of the class-AB current gone.
     - serious
     - startup also compares each output PMOS current, after the burst and with the battery floating, with its held value.
     - startup (project row iq_branch), met at every corner, worst 0.879 at slow in the CI run of commit 1dfa38b.
   * - S4
     - A probe in the output wires leaves the CMFB loop closed, so its margin reads as unconditionally stable.
     - serious
     - The common-mode probe sits inside the op-amp, in the CMFB control line to the first-stage loads, with every other loop closed.
     - loop (pm_cm1, pm_cm2).
   * - S5
     - Only the bandpass route is simulated, so a dead injection gate or a swapped tap passes every row.
     - serious
     - chip writes 010, 001, 011 and 100 in turn, with 000 between, and measures each path's gain and phase.
     - chip (project rows tap_gain, tap_phase, inject_gain, inject_phase) at every corner.
   * - S6
     - The serial bit order was not defined, and the other order turns a lowpass write (001) into injection.
     - serious
     - Bit 2 is shifted in first and bit 0 last, as the port table of the README states.
     - chip writes 001 and 100 in that order, so the other order fails the tap and injection rows. benches/blocks/testreg_tran.sp checks the same at transistor level. The logic bench is not built yet.
   * - F1
     - Typical corner, pair (5,4). Each off bank unit's switch-side plate has no DC path. It starts about 0.40 V below its summing node, carries the output swing and creeps up by 60 mV in 8 ms, while the bandpass amplitude grows by 3.7%.
     - serious
     - An NMOS gated by the bit's complement shorts every off unit to the op-amp output, so every plate sits on the output or the summing node at every code.
     - benches/blocks/capbank_ac.sp, which prints every switch node against the summing node at codes 0, 5 and 15 and fails on a plate more than 1 mV from its level. thd and im3 with their steady-record check.
   * - F2
     - Typical corner. The thd record's fundamental moves by 0.4% between windows and the im3 record's rms grows by 0.5% every beat period, so THD read -72.7 dB and IM3 -51.8 dBc.
     - serious
     - thd and im3 compare each tone over their last two windows and fail on a change over 0.1%, which they print.
     - thd (thd_settle_pct) at every corner and im3 (im3_settle_pct) at typical.
   * - F3
     - Every corner. init ties the outputs and summing nodes to vcm against the op-amps, which lifts vcm to about 0.64 V, and the first-stage output steps by 8 mV at release.
     - serious
     - init resets each integrator, one switch from each output to the opposite summing node (see G1). The battery ties stay.
     - recover from a latched start, and startup's operating points with init high and low, at every corner.
   * - F4
     - Slow corner, init low. The output PMOS gate tunnelling outweighs the cut-off diode, the battery rests 23.5 mV above vbp and each output branch falls to 0.62 of its held value.
     - serious
     - Three recorded attempts (doc/design-notes.md). The third, a 160/0.2 um diode in 16 fingers with the battery doubled to 1.85 pF, meets the row.
     - startup (iq_branch, iq_hold) at every corner.
   * - F5
     - Fast corner. The op-amps' DC gain falls to 45 dB at 125 C, and Q reads 9.04 with the peak at -1.10 dB.
     - minor
     - The output NMOS is 2/1 um in two fingers, so the first-stage output sits higher and the first-stage loads stay saturated at 125 C.
     - trim and loop at the fast corner.
   * - G1
     - Slow corner, pair (1,0), with an input offset source in series with one input of op-amp 1 (.op and transient decks). Shorting outp to outn and inp to inn opens the differential loop while init is high, so 1 mV of offset moves xa by -25 and +17 mV, and at release the battery carries it onto the output PMOS gates (0.73 and 1.19 of the held current).
     - serious
     - init closes a switch from each output to the opposite summing node, which resets the integrator and keeps every op-amp in unity-gain feedback. With that change xa stays within 0.2 mV of its level for offsets up to 5 mV.
     - startup over five mismatch samples at the slow corner (project row iq_branch_mismatch), whose op-amps carry real offsets, and recover and startup at every corner.
   * - G2
     - Fast corner, pair (14,13). The first-stage load sits at 0.175 V of drain voltage, below its 0.204 V saturation voltage, so lengthening the loads lowers the gain further (Q 8.51 and peak -1.71 dB in the review's AC runs).
     - serious
     - The loads keep their size, and the output NMOS runs at a higher gate voltage (2/1 um), which raises the first-stage output to 0.29 V.
     - trim and loop at the fast corner.
   * - G3
     - Fast corner. Every bank unit has exactly one off NMOS between the summing node and the output. Off devices of 0.2 um length, 3.2 um wide in all, would conduct about 2 nS and lower Q by about 2%.
     - minor
     - The off-unit shorts are the least width and 1 um long.
     - trim at the fast corner.
   * - H1
     - A reset inside a frame followed by three or more bits, or a frame already open when rst_n rises at power-up with tdi high, loads a word. With 111 the pins are disconnected and the bus drives the input.
     - serious
     - The register arms on the first falling edge of tcs_n after reset and loads only when armed.
     - logic (logic_bench): a reset with three bits left in the frame, a reset before a frame's first clock and a frame open when rst_n rises, on the RTL and on the synthesised cells.
   * - H2
     - No bench wrote 101, 110 or 111, so a register that decodes its taps from sel alone, turning on the lowpass tap together with injection for 101, passed every bench.
     - serious
     - The logic bench writes all eight words, each after 000, and checks the enables, the bus and the filter input for each.
     - logic (logic_bench), and the planted fault logic_bit_order_reversed.
   * - H3
     - The composition swaps the two banks' trim buses. f0 depends on the product of the two capacitors alone, so the model matches on f0 (0.23% at typical) while its Q is 11% off the transistors'.
     - moderate
     - A project row holds the model's Q within 5% of the transistors'.
     - model (model_q) at every corner.
   * - K1
     - Slow corner, rst_n released at 100 us and ibias switched on at 200 us. init ties each battery to a vbp that floats near 0.94 V without bias, so the batteries are left 160 mV above the biased vbp and the output PMOS carries 0.5% of its held current 0.1 ms later.
     - serious
     - A current comparator on the bias mirror in ocab_bias holds init high inside the IP until the bias current is present and vbp has settled. It is ORed with the register's init.
     - the late case of the power_order bench (project row iq_branch_bias_late) at every corner, and benches/blocks/bias_op.sp, which shows the hold with no bias and its release.
   * - K2
     - Typical corner, pair (5,4), no mismatch. The drawn op-amp's halves differ (xa 98 against 80 fF, inp to outn 8.7 against 0.2 fF), and a tone on vdd reaches the differential bandpass output at -50.6 dB against -143 dB on the schematic.
     - serious
     - The op-amp is drawn as one half placed twice, mirrored, with the input quad, tail, CMFB and init inverter on the axis, dummies inside each diffusion and in the schematic, and one capacitor of each pair on each side.
     - psrr (project row, at least 70 dB at every corner on the extracted op-amp), `make psrr-mismatch` for the spread over 30 samples, and the net-pair table in doc/design-notes.md.
   * - K3
     - layout/ocab_opamp.tcl held a diffusion-ordering solver, a strip placer, a channel router and a trunk allocator, so placement and routing followed the alphabet.
     - serious
     - The script draws the core by hand, with fixed coordinates for each matched group and explicit routes.
     - The script as committed, signoff/ocab_opamp.toml (drc, lvs, pex, pm) and the psrr row.
   * - K4
     - The model corrected Q with the op-amp's gain at 1 Hz, where the battery does not couple, so the loss term counted about twice and the model read Q 2.3% low at typical and 3.6% at slow.
     - moderate
     - The model takes the real and imaginary parts of 1/A at f0 from each op-amp's sweep.
     - model (model_q) at every corner, and tests/test_meas_model.py.
   * - K5
     - .ic held the latched nodes at vdd for the operating point only, and nothing checked that they were still latched when the rst_n pulse came, so recover read the static offset of startup_cm.
     - moderate
     - rst_n is low in the held operating point, and the bench fails unless both output common modes read within 50 mV of vdd at the start with init high. `make recover-hold` shows that without a pulse the latch lasts under 1 ns but leaves the batteries up to 280 mV from vbp.
     - recover (rows recover and recover_battery) at every corner, and the run without a pulse in doc/design-notes.md.
   * - K6
     - The crossings never ran the loop bench, although the op-amp's bandwidth is lowest at the 125 C crossings.
     - minor
     - loop and psrr run at the crossings, and doc/crossings.md lists the benches that ran and those that did not.
     - `make crossings` (doc/crossings.md).
   * - K7
     - The kit's ss section also thickens the gate oxide, which cuts the output PMOS's tunnelling where the diode is weakest, so the slow corner hides the worst battery balance.
     - minor
     - A note with the margin. The output stage was not changed by the redraw.
     - doc/design-notes.md.
   * - K8
     - The op-amp's open-loop block run loaded vcm and read its figures 4 to 38 mV above its operating point in the filter, the noise deck fixed pair (5,4), and the datasheet gave 31 sweeps for the search's 46.
     - minor
     - The block runs copy the filter's operating point and fail when they miss it by more than 1 mV, noise takes the search's pair, and the datasheet gives the search's sweeps: the 46 pairs of the walk, of which the benches now sweep 4 to 7 and pick the same pair (tests/test_trim_search.py).
     - benches/blocks/opamp_ol.sp and model at every corner, noise at typical.
   * - L1
     - Slow corner, ibias steps to 2.2 uA at 6 us and rises to 5 uA at 30 us, rst_n released at 20 us. The hold never starts, and each output PMOS is left at 0.733 of its held current.
     - serious
     - The hold's timer starts from the last release of the bias, rst_n and pd, through a NOR that drives its reset switch. The old hold reads 0.427 in this order with 0.5 pF on the bias pin, and the new one 0.998 (doc/design-notes.md).
     - power_order (iq_branch_power_order, cases during_ramp and late, and iq_branch_bias_late) at every corner.
   * - L2
     - Slow corner, ibias ramping from 0 to 5 uA between 200 and 400 us. The hold ends on its timer at 338.5 us, and each output PMOS is left at 0.675 of its held current.
     - serious
     - The hold lasts 158 us at typical and 211 us at slow from the last release, discharged by a copy of ibias, so a 200 us ramp has ended before it releases. `make ramp-limit` finds the longest ramp that still meets the row at the slow corner, and the datasheet gives it as the limit on the reference.
     - power_order (case ramp_200us, which also fails if init falls before the ramp ends) at every corner, and `make ramp-limit` outside CI.
   * - L3
     - The psrr row is taken without mismatch, so it measures the drawing's symmetry. Thirty samples at typical spread from 48.4 to 65.2 dB.
     - moderate
     - A psrr_mismatch row of at least 40 dB over the slow corner's five mismatch samples, beside the symmetry row. The datasheet quotes the spread of `make psrr-mismatch` as the chip's supply rejection.
     - psrr_mismatch in CI, and `make psrr-mismatch` outside it.
   * - L4
     - The model resets its integrators on init alone and has no bias input, so it filters while the chip is still held.
     - moderate
     - rtl/ocab_model.sv has pd and bias_ok inputs and holds its integrators for HOLD_NS after the last release, as the bias cell does.
     - The logic bench (benches/logic/ocab_hold_tb.sv) with a late bias, a dropout, a reset during the hold and a power-down cycle, on the RTL and the synthesised register.
   * - L5
     - Each command bench walked all 46 trim pairs, so CI spent about 88 of its 167 CPU minutes on trim searches.
     - minor
     - The search predicts the code sum from the walk's two ends and confirms it with the sums beside it (trim.search), in 4 to 7 sweeps at the three corners, and sweeps the whole walk when a row is missing or f0 does not fall with the code sum.
     - tests/test_trim_search.py, on 20 recorded walks of the corners, crossings and mismatch samples, model tables with 12 kHz beyond either end code, and ties, wrong predictions and garbled rows.
   * - L6
     - On a machine whose python3 is the distribution's, pip refuses to install outside a virtual environment and CI fails at once.
     - minor
     - .ci/run makes a virtual environment in build/venv and installs into it.
     - The CI run of the datasheet, with the distribution's python3 first on PATH.
   * - L7
     - Fast corner, init high. The 0.5/0.13 um battery ties load each first-stage output at the crossover, 28.5 deg differential and 41.1 deg CMFB.
     - serious
     - MSA and MSB are 2 um long.
     - loop (pm_op1_reset to pm_cmfb2_reset) at every corner.
   * - L8
     - Margins quoted without their bus state; nothing said a 27 C trim pair misses f0 at -40 C and 125 C.
     - minor
     - The documents name each op-amp's tap on the bus and say to re-trim with temperature.
     - README, doc/datasheet.md.
