# OCAB datasheet

OCAB is a fully differential 12 kHz bandpass and lowpass filter with a Q of 10 for knock-sensor channels, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over -40 to 125 C on a 5 uA bias current. A 4-bit capacitor bank in each integrator trims the centre frequency, and a serial test register routes the filter's nodes onto an analog test bus or lets a tester inject a stimulus.

## Operating conditions

| Corner | Process | Supply | Temperature | rhigh and cap_cmim |
|---|---|---|---|---|
| typical | tt | 1.2 V | 27 C | typical |
| slow | ss | 1.08 V | -40 C | worst case (high R, high C) |
| fast | ff | 1.32 V | 125 C | best case (low R, low C) |

Every bench drives the input from a 1 kOhm differential source (500 Ohm on each pin) at a 0.6 V common mode, loads each output pin with 2 pF and each bus wire with 10 pF, and takes a 5 uA bias current. Digital pins are driven through 1 kOhm with 1 ns edges and carry 0.5 pF of pad capacitance. Filter figures are taken at the trim pair that the search picks at each corner.

## Performance

Every figure is a transistor-level ngspice simulation of the schematics with junction areas and estimated wire loads. None comes from a drawn layout or from the model, neither of which exists yet. All were printed by `signoff run signoff/ocab.toml` and `signoff run signoff/ocab_opamp.toml` in one run of .ci/run on a fresh clone of commit d9ab05e on 2026-12-23.

| Parameter | Limit | Typical | Slow | Fast |
|---|---|---|---|---|
| Trim pair picked (code1, code2) | | (5,4) | (1,0) | (14,13) |
| Centre frequency f0 | 11.52 to 12.48 kHz | 11.94 kHz | 11.82 kHz | 12.08 kHz |
| Q | 8.5 to 11.5 | 10.08 | 10.49 | 9.04 |
| Bandpass peak gain | -1.5 to 1.5 dB | -0.33 dB | -0.19 dB | -1.10 dB |
| Q over 30 mismatch samples | 8 to 12 | | 10.41 to 10.54 | |
| Phase margin, op-amp 1 differential | at least 55 deg | 93.1 deg | 97.0 deg | 78.8 deg |
| Phase margin, op-amp 2 differential | at least 55 deg | 93.4 deg | 97.3 deg | 78.8 deg |
| Phase margin, op-amp 1 CMFB | at least 45 deg | 80.4 deg | 81.9 deg | 74.4 deg |
| Phase margin, op-amp 2 CMFB | at least 45 deg | 80.7 deg | 82.3 deg | 74.4 deg |
| Phase margin, op-amp alone in the filter (ocab_opamp configuration) | at least 55 deg | 93.1 deg | 97.0 deg | 78.8 deg |
| THD, 0.5 Vpp differential at f0 | at most -55 dB | -72.7 dB | -83.1 dB | -104.3 dB |
| IM3, two tones of 0.25 Vpp at 11.6 and 12.4 kHz (stretch) | at most -60 dBc | -51.8 dBc (missed) | | |
| Output noise, 10 to 14 kHz, from .noise (stretch) | at most 150 uV rms | 125.5 uV rms | | |
| Supply current, idle | at most 80 uA | 50.5 uA | | |
| Output common-mode error after power-up | at most 50 mV | 11.4 mV | 20.0 mV | 2.5 mV |
| Quiescent current held by the battery (iq_hold) | 0.8 to 1.25 | 1.041 | 0.879 | 0.983 |
| Worst output PMOS branch against its held value (iq_branch) | 0.8 to 1.25 | 1.045 | 0.621 (missed) | 0.982 |
| 12 kHz through the whole chip onto the bus (bandpass selected) | -4.3 to 1.5 dB | -0.73 dB | -0.73 dB | -1.11 dB |
| Recovery from a latched start, common-mode error | at most 50 mV | 11.4 mV | 20.0 mV | 2.5 mV |
| Test-bus taps against their nodes, gain | -0.5 to 0.5 dB | -0.03 dB | -0.08 dB | -0.01 dB |
| Test-bus taps against their nodes, phase | -10 to 10 deg | -4.7 deg | -7.4 deg | -2.9 deg |
| Injection against the input pins, gain | -1 to 1 dB | 0.18 dB | -0.01 dB | -0.05 dB |
| Injection against the input pins, phase | -10 to 10 deg | -0.06 deg | 0.08 deg | 0.38 deg |

The last five rows and iq_branch are the project's own, added after the second review of the plan. The IM3 and noise rows are stretch rows and are simulated at typical only. The supply current and the first whole-chip row are set at typical alone.

Not measured yet: the model's f0 against the transistors, the register's logic bench and reset test, and its flow slack and routing. These stand in signoff/pending with every other open item.

## Curves

![Bandpass response at the picked trim pair of each corner](bandpass.png)

The bandpass response of the trimmed filter at each corner, from the trim bench's AC sweeps.

![Supply current and output common mode through power-up and the overload burst](startup.png)

Power-up at typical: vdd ramps in 10 us, rst_n is released at 100 us and the bandpass is routed onto the bus, and a 2 Vpp differential burst at f0 runs from 0.5 to 1.5 ms. While rst_n is low, init ties the outputs and summing nodes to vcm, which lifts the common mode to 0.64 V until the release.

Both plots were made by scripts/plot_datasheet.py from the CI run named above.

## Using the filter

Hold rst_n low until vdd has settled, and pulse it again after any supply step. At -40 C the floating battery takes seconds to follow the supply, so the output stage's current can move far from its design value until the next pulse.

Trim each part by searching the pairs (k, k), (k, k+1) and (k+1, k) for the f0 nearest 12 kHz, and take the one with Q nearer 10 when two lie within 0.1%. The search takes 46 AC points per part in simulation.

Write 000 to the test register before you change between a tap and injection. The register's bits are shifted in with bit 2 first.
