# OCAB design notes

Each entry is a failure met while the first cut was built, with its cause and fix. Figures name the run that showed them. Runs named `signoff sim` used `--samples 0` unless noted.

## Op-amp found a latched operating point

The first op-amp, in an open-loop bench with its outputs fed back to its inputs, settled with both outputs at vdd and the input pair off. With the pair off nothing pulled the first-stage outputs up, so the output NMOS stayed off and the output PMOS held the outputs high. The slow corner showed it even with node sets near the right solution.

Fix: a 0.5 uA PMOS from vbp into each first-stage output. With the pair off, this current turns the output NMOS on and pulls the outputs down, so the latched state is no longer a solution. The first-stage loads grew from 3 to 3.5 uA to carry it. The recover bench now starts from the latched state at every corner.

## Battery node pulled up by junction leakage

With the cut-off diode and the init switch in the vdd well, the battery node sat 3 mV above vbp at typical and 90 mV above at the slow corner in an open-loop operating point. Their p+ junctions to the vdd well leak onto the node, on top of the output PMOS gate tunnelling. At the slow corner the output stage then starved and the filter's differential loop margin read -6 degrees (`signoff sim signoff/ocab.toml loop --corner slow_1p08V_m40C`).

An open-loop operating point gave the same battery voltage to 0.1 mV with gmin at its default and at 1e-18, so the simulator's own conductance does not set the node in these runs.

Fix: the diode and the init switch sit in a well tied to vbp, so their junctions have no voltage across them. The diode grew to 40 um in four fingers. The slow-corner margins are now 98 degrees differential and 83 degrees common mode from the same command.

## One wide diode finger conducted less than a narrow one

A 40 um single-finger diode passed less current than a 10 um one at -40 C (0.04 pA against 0.06 pA at 20 mV). The kit's model of a finger that wide differs, so the wide diode is drawn as 10 um fingers.

## Battery balance over temperature is still open

A node-level run at the slow corner shows the output PMOS gate tunnelling (0.37 pA for its 1.2 um2 gate) against the diode, whose current at 20 mV forward is 0.24 pA for 40 um. The node therefore rests 23.5 mV above vbp with init low, and each output branch falls to 0.62 of its held value (`signoff sim signoff/ocab.toml startup --corner slow_1p08V_m40C`). At 125 C the same diode conducts about 4.6 uS at zero bias, which puts the battery's high-pass corner near 0.8 MHz, far above 12 kHz. A plain diode's conductance changes by about six decades between -40 and 125 C, while the tunnelling it must beat hardly changes, so no single diode size meets both ends. A pseudo-resistor biased from a reference current of about 100 pA would give nearly the same conductance at both ends, but it changes the output stage that the specification names, so it needs a review of its own first. The row iq_branch stands in signoff/pending.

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

`signoff sim signoff/ocab.toml im3 --corner typ_1p20V_27C` read -58.1 dBc with 2 ms of settling and -56.9 dBc with 4 ms, against -60 dBc, and the CI run of commit d9ab05e read -51.8 dBc after the battery and bank changes above. The longer settling ruled out the start-up ring of the resonance. The spectrum also holds components at 11.2, 12.0 and 12.8 kHz, about 64 dB down, which are no third-order products and point to a slow modulation of the gain. In the same CI run the typical THD read -72.7 dB, against -80.4 dB before those changes. The diode in the vbp well conducts about 14 nS at 27 C, which puts the battery's high-pass corner near 2.4 kHz, so less of the signal reaches the output PMOS gate at 12 kHz. That is a likely cause but was not confirmed by a run. The cause of the IM3 miss is not found yet.

## init lifts vcm while rst_n is low

While init is high, its switches tie all four op-amp outputs and summing nodes to vcm, and the op-amps then drive the 261 kOhm divider up to about 0.64 V (doc/startup.png). The common mode settles at 0.32 vdd within a few microseconds of the release, and the recovery and start-up rows hold, so it is left as it is. Switches that short each pair of nodes to each other, not to vcm, would avoid it.

## Late release and supply steps at -40 C

At ss, 1.08 V and -40 C the battery diode conducts too little to move the battery node within a millisecond, so each output PMOS keeps whatever gate voltage the node held when init went low. `make supply-step` shows what that does. It runs `signoff sim crossings/ocab_crossings.toml supply_step --corner slow_1p32V_m40C --out build/supply_step --samples 0`, whose rows bring that corner (ss, rhigh and cap_cmim at wcs, -40 C) down to 1.08 V, and takes about a minute.

The bench trims the filter, ramps vdd from zero to 1.08 V in 100 us and releases rst_n when vdd passes 0.97 V. It then steps vdd to 1.20 V at 1 ms, pulses rst_n low for 20 us at 2 ms, and without further pulses moves vdd to 1.22 V, 1.18 V and back to 1.08 V at 3, 4 and 5 ms. Every step has a 10 us edge. Each case is read over 0.4 ms that end 50 us before the next change, and each ratio is taken against an operating point at the same supply with the battery held at vbp by init. That point carries 4.21, 4.46, 4.51 and 4.55 uA in each output PMOS at 1.08, 1.18, 1.20 and 1.22 V. A record counts as steady when every current moves by less than 0.1% between the two halves of its window. The drift columns give how fast it still moves.

| Case | vdd | Output PMOS, worst branch over held | Supply current over held | Battery from vbp | Steady | Current drift | Battery drift |
|---|---|---|---|---|---|---|---|
| rst_n released at 0.97 V in the ramp | 1.08 V | 4.94 | 2.50 | -112.2 mV | no | -0.69 %/ms | +0.67 mV/ms |
| 0.12 V step up, no pulse | 1.20 V | 7.66 | 3.59 | -163.3 mV | no | -0.69 %/ms | +0.84 mV/ms |
| after a 20 us rst_n pulse | 1.20 V | 0.996 | 0.999 | +0.2 mV | yes | -0.17 %/ms | +0.09 mV/ms |
| 20 mV above the pulse, no pulse | 1.22 V | 1.172 | 1.067 | -8.4 mV | yes | -0.31 %/ms | +0.17 mV/ms |
| 20 mV below the pulse, no pulse | 1.18 V | 0.834 | 0.935 | +9.0 mV | yes | +0.07 %/ms | -0.03 mV/ms |
| 0.12 V below the pulse, no pulse | 1.08 V | 0.290 | 0.724 | +50.9 mV | no | +5.1 %/ms | -1.73 mV/ms |

The three records marked "no" are not steady. In each of them the battery drifts back towards vbp through its diode at the rate given, so these figures describe the first millisecond after the event and not a settled state.

A late release or a 0.12 V step leaves each output PMOS at five to eight times its design current (20.8 and 34.5 uA), and the supply current at 2.5 and 3.6 times its held value (108 and 164 uA). A 0.12 V step down starves each output PMOS to 1.23 uA, 0.29 of its held value. One 20 us pulse of rst_n after the step brings every branch back to within 0.4% of its held value. A supply change of 20 mV either way moves the output stage by a factor of 0.83 to 1.17, inside the 0.8 to 1.25 band of the iq_hold row, so small drifts of the supply need no pulse.

For you this means the start-up rule holds as written. Hold rst_n low until vdd has settled, and pulse it again after a supply step. The phase margin of the starved output stage after a step down was not simulated, and neither was any corner other than this one.
