# lacoil datasheet

lacoil is a power-gated Colpitts oscillator macro on SKY130 for the inductance-to-frequency front end of an
industrial position sensor. It drives an off-die sensor tank (4.7 uH with 330 pF, Q 10 to 40) near 3.35 MHz
and regulates the tank's amplitude near 0.45 V peak with a 6-bit floating-point tail current. When you raise
EN, the macro starts the tank at full scale, searches the 64 codes for the lowest one that clears its
detector's threshold at the end of its trial's fixed settling time, and asserts READY. FOUT then carries half
the tank's frequency to your counter.

The core is a common-drain nfet_01v8_lvt in its own p-well with a MIM divider (C1 250.9 pF, C2 376.4 pF),
fed by 31 cascoded unit cells of 5 uA whose bias an exponent replica scales by 1, 2, 4 or 8. A peak follower
and a StrongARM comparator judge the amplitude against VTH, and a resistive-feedback inverter squares the
oscillation for the counter flop.

## Pins

| Pin | Type | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.6 to 2.0 V | analog supply |
| VDDD | supply | 1.6 to 1.95 V | logic supply, sequencer, code buffers, counter flop |
| VSS | ground | 0 V | common ground |
| TANK | analog | TREF +/- 0.6 V regulated | sensor hot end, core gate |
| TREF | analog out | 1.17 to 1.21 V | sensor cold end, the tank's DC level |
| IREF | analog in | 10 uA sink | reference current, which your sink pulls out of the macro; see the noise limit below |
| VTH | analog in | TREF + 0.45 V | detector threshold |
| CLK | in | VDDD | 1 MHz, sequencer and comparator |
| EN | in | VDDD | high runs, low powers down whatever VDDD is |
| READY | out | VDDD | the search is done and the code is held |
| NOOSC | out | VDDD | full scale never cleared the threshold, CODE stays at 63 |
| CODE[5:0] | out | VDDD | regulated code, exponent CODE[5:4], mantissa CODE[3:0] |
| FOUT | out | VDDD | counter flop output, half the tank frequency |

Connect the sensor between TANK and TREF. The tail current at code CODE is 5 uA (16 + M) 2^E, where E is
CODE[5:4] and M is CODE[3:0], so each step is at most 6.25 % of the current over a range of 15.5.

## Sequencing

```
EN      ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_______
state   OFF |  START   | KICK |TRIAL 1|KICK|TRIAL 2| ... |TRIAL 6|  FINAL  |  READY     | OFF
CODE    0   |    63    | ...  trial codes of the binary search ...   | lowest clear code  | 0
DRST    ‾‾‾‾‾‾\____________/‾\_________/‾\______      ______/‾\_______________________/‾‾‾‾‾
READY   _______________________________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾\_______
TANK    ____/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\/\________
```

The sequencer runs on CLK. After EN rises, it holds the tail at full scale (START) until the comparator reads
the amplitude clear, which it accepts no earlier than cycle 18 and waits for at most 40 cycles. Each of the six
trials then settles for 10 cycles at its trial code and decides by the majority of three comparator samples.
At high Q the amplitude is still falling from a clear trial when the next, lower code is judged, so the search
can end below the lowest code whose settled amplitude clears, and the amplitude then settles below the
detector's trip.
After a failed trial, a kick of 3 cycles at the lowest code that has cleared so far restores the amplitude, so
that the next trial starts from a realistic state. FINAL settles 12 cycles at the lowest code that cleared, and
READY rises. The code then holds until EN falls.

| Event | Typical | Limit |
|---|---|---|
| EN to READY (amplitude within 10 % of its final value) | 116.5 to 122.5 us | at most 150 us |
| START, from EN to the first trial | 18 to 40 cycles | |
| Trial, with kick | 13 to 16 cycles | |
| FINAL | 12 cycles | |

If full scale never clears the threshold within the 40 cycles of START, NOOSC and READY rise and CODE stays at
63.

![wake-up at tt, Q 20](wake_waveform.png)

TANK, CODE and READY of a wake-up at tt, Q 20, in run H (extracted core, other blocks schematic).
READY rises 122.5 us after EN with code 30.

## Electrical characteristics

Every figure below comes from run L, the CI run of commit d8bc835 (`signoff run` on the three configurations
in a fresh clone), unless a line names another run. The core is the extracted layout (Magic, capacitance only) in
every bench that holds it, and the other blocks are schematics. Run P, the CI run of commit 6208777 with the DAC,
bias block and clamp drawn and extracted too, moved some of these figures within their limits, and the README's
results give its figures. The corners are tt (1.8 V, 27 C), ss_cold
(1.6 V, -40 C) and ff_hot (2.0 V, 125 C). The last column names the row of the specification.

| Parameter | Conditions | Figure | Limit | Worst corner | Source | Row |
|---|---|---|---|---|---|---|
| Wake-up, EN to READY | Q 10 and 40, every corner | 119.5 us (116.5 to 119.5) | at most 150 us | ff_hot, Q 10 | extracted core | wakeup |
| Amplitude after the search | Q 10 and 40, every corner | 0.441 V (0.441 to 0.465) | 0.40 to 0.60 V | ff_hot, Q 40 | extracted core | amplitude |
| Amplitude under mismatch | tt, Q 20, 5 samples | 0.445 V (0.445 to 0.468) | 0.40 to 0.60 V | tt | extracted core | amplitude_mismatch |
| Phase noise at 10 kHz, estimate | Q 20, every corner | -132.1 dBc/Hz (-134.7 to -132.1) | at most -125 dBc/Hz, aim -130 | ff_hot | extracted core | phase_noise, phase_noise_stretch |
| Phase noise at 10 kHz from flicker, estimate | Q 20, every corner | -139.9 dBc/Hz (-144.2 to -139.9) | at most -125 dBc/Hz | ff_hot | extracted core | flicker_phase_noise |
| Pushing, 1.6 to 2.0 V | fixed code, settled supply, -40, 27 and 125 C | 18.7 ppm (0.8 to 18.7) | at most 500 ppm, aim 100 | ff_hot, 125 C | extracted core | pushing, pushing_stretch |
| Power-down analog current | EN low | 0.513 uA | at most 5 uA | ff_hot | extracted core | powerdown_current |
| Power-down analog current, VDDD off | EN and VDDD at 0 V after a run | 0.513 uA | at most 5 uA | ff_hot | extracted core | powerdown_current_noddd |
| Active current | tt, Q 20 | 0.438 mA | at most 1.0 mA | tt | extracted core | active_current |
| Model against transistors | steady amplitude at three codes, Q 20 | 1.65 % (1.04 to 1.65) | at most 10 % | ff_hot | model and extracted core | model_fit |
| Count ratio, FOUT against the tank | tt, Q 20, and Q 10 and 40 at every corner | 1.000 | 0.999 to 1.001 | | extracted core | function_typical, function |
| Smallest DAC step | 10 mismatch samples a corner | 2.38 % (2.38 to 3.35) | above 0 | ff_hot | extracted core | dac_monotonic |
| Squarer loop phase margin | every corner | 56.0 deg (56.0 to 65.2) | at least 45 deg | tt | schematic | squarer_stability |
| Squarer start-up | every corner | 2.86 us (1.94 to 2.86) | at most 10 us | ss_cold | schematic | squarer_startup |
| TREF loop phase margin | every corner | 77.1 deg (77.1 to 84.1) | at least 45 deg | ss_cold | schematic | tref_stability |
| TREF start-up | every corner | 7.77 us (6.15 to 7.77) | at most 10 us | ff_hot | schematic | tref_startup |
| Sequencer bench | Q 10 to 40, power-down, clock and enable cases | 0 failed checks of 261 | 0 | | RTL | logic_bench |
| Sequencer reset | EN unknown, then low | 0 unknown outputs | 0 | | RTL | logic_reset |
| Routed sequencer | slow and fast Liberty, 5 % derate | 0 violations, setup slack 794.89 ns, hold slack 0.113 ns | 0, at least 0 ns | fast Liberty for hold | routed sequencer | flow_violations, flow_setup_slack, flow_hold_slack |
| Detector trip amplitude | every corner | 0.440 V (0.440 to 0.452) | 0.43 to 0.51 V | ff_hot | schematic | det_trip |
| Tail margin at the SRC trough | Q 10, 20 and 40, every corner | 71 mV (71 to 476) | at least 50 mV | ss_cold, Q 10 | extracted core | tail_margin |
| TANK and SRC in power-down | EN falling in START (Q 40) and settled (Q 10), every corner | at least -10 uV | at least -0.1 V | tt, Q 40 | extracted core | powerdown_tank_min, powerdown_src_min |
| Core gate stress from the fall of EN | as above | 1.975 V | at most 2.0 V | ff_hot | extracted core | powerdown_gate_stress |
| Tank frequency | Q 10 to 40, every corner | 3.29 to 3.46 MHz | | | extracted core | |
| Second wake-up after 10 us of power-down in START | tt, Q 20 | 119.5 us, 0.449 V | at most 150 us | tt | extracted core | rewake_wakeup, rewake_amplitude |

The flicker estimate, the detector trip, the tail margin, the power-down rows and the second wake-up are rows
of the project's own, and the tank frequency has no row. The phase noise is an estimate from .noise with the
loop opened at the core's gate and the core device at its large-signal gm, and flicker upconversion is not
counted. The flicker estimate multiplies the flicker part of the tail current's and TREF's noise by the
frequency's DC sensitivity to each. The stretch aims of -130 dBc/Hz and 100 ppm are not limits. The pushing
bench runs the tank at 1.6 V and at 2.0 V, each from its own operating point. The small-signal loop gain at
the regulated code runs from 1.27 to 3.20 over the corners and Q values, against the 1.3 to 2.0 that keeps the
core weakly nonlinear. That row is not met and stands on the project's pending list.

## Area

| Block | Area | Source |
|---|---|---|
| lacoil_core | 464,890 um2 | drawn |
| lacoil_bias | 503,116 um2 | drawn |
| lacoil_dac | 47,500 um2 | drawn |
| lacoil_clamp | 1,843 um2 | drawn |
| the four drawn cells | 1,017,349 um2 | drawn, sum |

The areas come from the lvs check of run P, the CI run of commit 6208777. The detector, comparator and squarer
are not drawn yet. From their schematics their devices cover under 0.01 mm2, so the analog part is about 1.0
mm2 of drawn cells plus the wiring of the macro's top level, which is not drawn and is given only as an
estimate. The flow sizes the sequencer's die for 30 % utilisation. In the flow bench of run L it routed on a
die of 90.1 x 90.1 um.

## Power-down and re-enable

When EN is low, every analog block's current is cut, the bias lines are pulled to their off rails, TREF is
discharged to VSS, the comparator's clock is gated and the code returns to 0. Two release switches carry TANK
and SRC down with TREF, so neither goes more than microvolts below VSS whenever you drop EN, even in START at
full scale, and the core's gate oxide stays within 2.0 V. The analog supply then draws 0.51 uA at 2.0 V, ff,
125 C, also with VDDD off. Every wake-up therefore starts from the same state. You may drop EN at any time, in
START, in a trial or after READY. The sequencer returns to OFF at once, and the next rising EN gives a full
search. After 10 us of power-down during START, the second wake-up took 119.5 us at tt, Q 20.

## Conditions of use

- Raise EN only once VDDA and VDDD are both valid. The sequencer has no reset of its own, and EN low resets it.
- EN low powers the macro down whatever VDDD is, so you may switch VDDD off while EN is low. EN's input inverter
  runs on VDDA, and EN at VDDD keeps it off with VDDD up to 0.4 V below VDDA.
- Keep the current noise of your IREF sink at 10 kHz at or below 82 pA/sqrt(Hz). That keeps the flicker part of
  the phase noise within -130 dBc/Hz at every corner (flicker bench, run L; 129, 191 and 82 pA/sqrt(Hz) at tt,
  ss_cold and ff_hot). The bench's sink, a mirror of 4 x 2 um NMOS devices, puts 16 to 20 pA/sqrt(Hz) into the pin.
- Hold VTH within 10 mV of TREF + 0.45 V by 15 us after EN rises. The sequencer accepts no comparator sample
  before cycle 18, and the threshold follower tracks VTH from then on.
- Sink 10 uA from IREF through a source whose output resistance is that of a mirror or higher.
- Run CLK at 1 MHz. CLK may stop and restart, and EN may rise on a clock edge.
- The tank swings beyond its regulated range during START. The trough clamp holds the core's gate oxide
  within 2.0 V.

## Curves

![final amplitude and code against Q, model](model_amplitude_q.png)

Final amplitude and code of the search against Q, from the model fitted to the extracted core at each
corner (`make model-sweeps` at commit d5c0b56, doc/model_sweeps.md).

![tail current and amplitude against code, model](dac_transfer.png)

Fitted tail current and the model's steady amplitude at every code at tt, Q 20, from the same run. The
model has no swing limit, so the high codes' amplitudes exceed what the circuit reaches.

![phase-noise shares at tt, Q 20](phase_noise_shares.png)

Each noise source's share of the phase-noise estimate at tt, Q 20, 10 kHz offset, from the pnoise bench of
the drawn core's configuration in run H (extracted core, DAC, bias and clamp schematic).

![lacoil_core as drawn](core_layout.png)

The drawn core cell, rendered by layout/plot.py from the GDS that layout/core.py draws. The pictures of the
DAC, bias block and clamp (dac_layout.png, bias_layout.png and clamp_layout.png) come from the same script.
