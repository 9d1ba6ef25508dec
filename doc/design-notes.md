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

`signoff sim signoff/ocab.toml im3 --corner typ_1p20V_27C` read -58.1 dBc with 2 ms of settling and -56.9 dBc with 4 ms, against -60 dBc, and the CI run of commit d9ab05e read -51.8 dBc after the battery and bank changes above. The longer settling ruled out the start-up ring of the resonance. The spectrum also holds components at 11.2, 12.0 and 12.8 kHz, about 64 dB down, which are no third-order products and point to a slow modulation of the gain. In the same CI run the typical THD read -72.7 dB, against -80.4 dB before those changes. The diode in the vbp well conducts about 14 nS at 27 C, which puts the battery's high-pass corner near 2.4 kHz, so less of the signal reaches the output PMOS gate at 12 kHz. That is a likely cause but was not confirmed by a run. The cause of the IM3 miss is not found yet.

## init against the op-amps

The first cut's init tied all four op-amp outputs and summing nodes to vcm while the op-amps drove them, so vcm rose to about 0.64 V while rst_n was low, and the first-stage outputs stepped by about 8 mV at release.

Shorting outp to outn and inp to inn instead keeps the common-mode loop running, but it leaves the differential loop open. A review of that change with an input offset source in a hand deck showed the first stage amplifying its own offset while init is high (xa moved by -25 and +17 mV for 1 mV of offset at the slow corner), and at release the battery carried that difference onto the output PMOS gate (0.73 and 1.19 of the held current for 1 mV). Fix: init closes one switch from each output to the opposite summing node, in parallel with each integrating capacitor. The integrators are reset, every op-amp sits in unity-gain feedback, and the first-stage outputs stay at their operating levels. The switches are 0.5/1 um, long to keep their leakage across the integrating capacitors small at 125 C. recover read 21.7 mV at the slow corner from the latched start (`signoff sim signoff/ocab.toml recover --corner slow_1p08V_m40C --samples 0`, commit d39b610).

## Q at the fast corner

Q read 9.04 and the peak -1.10 dB at the fast corner, from 42.9 dB of open-loop gain at 125 C. The output NMOS (6/0.5 um) needed only 0.175 V of gate drive there, which left the first-stage loads (3.5/2 um) at 0.175 V of drain voltage, below their saturation voltage. Lengthening the loads makes this worse. Fix: the output NMOS is 2/1 um, which raises the first-stage output to 0.29 V at the fast corner and the gain to 50.6 dB. Q then reads 9.75 at fast, 10.14 at typical and 10.53 at slow, and the differential margins 71.9, 81.4 and 95.4 degrees (trim and loop, `signoff sim` at each corner, commit d39b610).
