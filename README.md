# lacoil

lacoil is a power-gated Colpitts oscillator macro on SKY130 for the inductance-to-frequency front end of an
industrial position sensor. It drives an off-die sensor tank (4.7 uH with 330 pF, Q 10 to 40) near 3.35 MHz,
regulates the tank amplitude near 0.47 V peak with a 6-bit floating-point tail DAC, and hands the tank's
frequency, divided by two, to the sensor chip's counter. When EN rises, a sequencer sets the tail to full
scale, binary-searches the 64 codes for the lowest one that clears the detector threshold at the end of its
trial's fixed settling time, and asserts READY.

The core is a common-drain nfet_01v8_lvt in its own p-well tied to its source, with a cap_mim_m3_1 divider
(C1 250.9 pF, C2 376.4 pF) sized from the exact negative conductance G = gm k(1-k)/(1+r^2). It runs as a
weakly nonlinear large-signal LC amplifier, fed by 31 source-switched cascoded unit cells of 5 uA (16 always
on, groups of 8, 4, 2 and 1) whose bias an exponent replica scales by 1, 2, 4 or 8.
The core's p-well sits in a deep n-well on VDDA. A trough clamp, an NMOS from TREF into TANK whose onset a
replica holds near 0.3 V above VSS, keeps the core's gate oxide within 2.0 V while START drives the tank at full
scale. When EN falls, two release switches carry TANK and SRC down with TREF, so that neither node leaves the
rails in power-down, and the EN level shifter runs on VDDA, so that EN low powers the macro down even with VDDD
off. The bias mirror's gate lines are filtered below 10 kHz, with the filter bypassed for the first 12 us after
EN, so that the reference's flicker does not reach the tail and the wake-up is not slowed.

The datasheet (doc/datasheet.md) is the user guide: pins, sequencing, electrical characteristics, area,
power-down and the conditions of use. The Verilog-A model is described in doc/model.md.

## Block diagram

```
 IREF (10 uA sink) --> lacoil_bias: cascode PMOS mirror with filtered gate lines, EN level shifter on VDDA,
                          TREF replica on a V/R allowance, TREF buffer, C_T 2 nF
                          |  IB_DAC, IB_DET, IB_SQ, IB_CL, ENA, ENA_B  |
 sensor L || C || Rp:  TANK -------------------------------------- TREF
                          |                                          |
 lacoil_core:  core device (gate TANK, drain VDDA, source and p-well SRC), C1 TANK-SRC, C2 SRC-TREF,
               31 tail unit cells on SRC switched by CODE[3:0]
 lacoil_dac:   exponent replica (x1 x2 x4 x8) selected by CODE[5:4], cascode bias, filtered and bypassed lines
 lacoil_clamp: NMOS from TREF into TANK, gate from a replica diode on V_ON = I_CL R_ON, off in power-down;
               release switches from TANK and SRC to TREF, on in power-down
 lacoil_det:   TANK --> peak follower --> PK        VTH --> threshold follower (1/9 width) --> TH
 lacoil_cmp:   StrongARM on CLK, PK against TH, SR latch held low in power-down --> CMP
 lacoil_sq:    SRC --> C_sq --> resistive-feedback inverter --> buffer --> SQ --> dfrbp (divide by 2) --> FOUT
 lacoil_seq:   SystemVerilog sequencer, cosimulated with d_cosim: CLK, EN, CMP --> CODE[5:0], DRST, READY, NOOSC
```

circuits/lacoil_analog.spice wires every analog block into one level with the code lines, DRST and CMP as
ports, with the top level's estimated wire loads from circuits/lacoil_wires.spice. The command benches
(lacoil/spice.py) and the tail fixture (benches/tail.spice) wire the blocks the same way, with the same wire loads,
so that TANK carries the detector and SRC the squarer in every bench. circuits/lacoil.spice adds the sequencer and the counter flop to it. The benches that set the code
themselves (push, search) drive the analog level directly.

## Pins

| Pin | Type | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.6 to 2.0 V | analog supply |
| VDDD | supply | 1.6 to 1.95 V | logic supply, sequencer, code buffers, counter flop |
| VSS | ground | 0 V | common ground |
| TANK | analog | TREF +/- 0.6 V regulated | sensor hot end, core gate |
| TREF | analog out | 1.17 to 1.21 V | sensor cold end, tank DC level |
| IREF | analog in | 10 uA sink | reference, pulled out of the mirror by your sink; tied to VSS in power-down |
| VTH | analog in | TREF + 0.45 V | detector threshold; must be within 10 mV of TREF + 0.45 V 15 us after EN rises |
| CLK | in | VDDD | 1 MHz, sequencer and comparator |
| EN | in | VDDD | high runs, low powers down whatever VDDD is; raise it only once VDDA and VDDD are valid |
| READY | out | VDDD | the search is done and the code is held |
| NOOSC | out | VDDD | full scale never cleared the threshold; CODE stays at 63 |
| CODE[5:0] | out | VDDD | regulated code, exponent CODE[5:4], mantissa CODE[3:0] |
| FOUT | out | VDDD | counter flop output, half the tank frequency |

During START the tank swings beyond its regulated range. Its crest reaches 2.63 V at most (start bench,
ss_cold, Q 40, run H), and the trough clamp keeps the core's gate oxide within 2.0 V (start_gate_stress,
1.948 V at most in run P). Before TREF rises, TANK rests at VSS, so the supply itself stands across the core's
gate and drain, as in power-down.

## Results

Every figure below comes from run P, the CI run of commit 6208777 (`.ci/run`, `signoff run` on the six
configurations) in a fresh clone with an empty HOME, unless a line names another run. In every bench that
holds them, the core, DAC, bias block and clamp are their extracted layouts (Magic, capacitance only) and the
detector, comparator, squarer and the kit's flop and buffer are schematics, so signoff prints these rows as
"met on the schematic". "drawn cells" in the Source column means the four extracted cells. Ranges give the
lowest and highest value over the corners, Q values, temperatures or samples that the row asks for.

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| wakeup | 119.5 us (116.5 to 119.5) | at most 150 us | ff_hot, Q 10 | drawn cells | P |
| amplitude | 0.446 V (0.446 to 0.467) | 0.40 to 0.60 V | ss_cold, Q 10 | drawn cells | P |
| amplitude_mismatch | 0.450 V (0.450 to 0.467), 5 samples | 0.40 to 0.60 V | tt, Q 20 | drawn cells | P |
| phase_noise (estimate) | -132.0 dBc/Hz (-134.6 to -132.0) | at most -125 dBc/Hz | ff_hot | drawn cells | P |
| phase_noise_stretch (estimate) | -132.0 dBc/Hz | at most -130 dBc/Hz | ff_hot | drawn cells | P |
| pushing | 18.2 ppm (0.7 to 18.2) | at most 500 ppm | ff_hot, 125 C | drawn cells | P |
| pushing_stretch | 18.2 ppm | at most 100 ppm | ff_hot, 125 C | drawn cells | P |
| powerdown_current | 0.513 uA | at most 5 uA | ff_hot | drawn cells | P |
| active_current | 0.444 mA | at most 1.0 mA | tt, Q 20 | drawn cells | P |
| model_fit | 1.75 % (0.98 to 1.75) | at most 10 % | ff_hot, Q 20 | model and drawn cells | P |
| function_typical | 1.000 | 0.999 to 1.001 | tt, Q 20 | drawn cells | P |
| function | 1.000 at every corner | 0.999 to 1.001 | | drawn cells | P |
| dac_monotonic | 2.37 % (2.37 to 3.34), 10 samples a corner | at least 0 | ss_cold | drawn cells | P |
| squarer_stability | 56.0 deg (56.0 to 65.2) | at least 45 deg | tt | schematic | P |
| squarer_startup | 2.86 us (1.94 to 2.86) | at most 10 us | ss_cold | schematic | P |
| tref_stability | 77.1 deg (77.1 to 84.1) | at least 45 deg | ss_cold | schematic | P |
| tref_startup | 8.28 us (6.51 to 8.28) | at most 10 us | ff_hot | drawn bias block and clamp | P |
| logic_bench | 0 failed checks | 0 | | RTL, envelope from the model's fit | P |
| logic_reset | 0 unknown outputs | 0 | | RTL | P |
| flow_violations | 0 | 0 | | routed sequencer | P |
| flow_setup_slack | 794.89 ns | at least 0 ns | slow Liberty | routed sequencer | P |
| flow_hold_slack | 0.113 ns | at least 0 ns | fast Liberty | routed sequencer | P |

Rows of the project's own:

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| rewake_wakeup, rewake_amplitude | 122.5 us, 0.463 V | at most 150 us; 0.40 to 0.60 V | tt, Q 20 | drawn cells | P |
| rewake_gate_stress, rewake_tank_min, rewake_src_min | 1.800 V, -0.14 mV, -0.12 mV | at most 2.0 V; at least -0.1 V | tt, Q 20 | drawn cells | P |
| flicker_phase_noise (estimate) | -140.0 dBc/Hz (-144.3 to -140.0) | at most -125 dBc/Hz | ff_hot | drawn cells | P |
| dac_unit_current | 4.92 uA (4.92 to 5.01) | 4.5 to 5.5 uA | ss_cold | drawn cells | P |
| dac_monotonic_nominal | 3.14 % (3.14 to 3.21) | at least 0 | ff_hot | drawn cells | P |
| det_trip | 0.440 V (0.440 to 0.452) | 0.43 to 0.51 V | ff_hot | schematic | P |
| tail_compliance | 0.301 V (0.215 to 0.301) | at most 0.35 V | ff_hot | drawn cells | P |
| tail_margin | 68 mV (68 to 479) | at least 50 mV | ss_cold, Q 10 | drawn cells | P |
| regulated_loop_gain | 1.27 to 3.18; missed, out of reach | 1.3 to 2.0 | ss_cold, Q 40 | drawn cells | P |
| start_gate_stress | 1.948 V (1.548 to 1.948) | at most 2.0 V | ff_hot, Q 40 | drawn cells | P |
| start_pwell_forward | -0.245 V (-0.841 to -0.245) | at most 0.3 V | ss_cold, Q 40 | drawn cells | P |
| clamp_gate_stress | 1.949 V (1.548 to 1.949) | at most 2.0 V | ff_hot, Q 40 | drawn cells | P |
| clamp_pwell_forward | -0.244 V (-0.878 to -0.244) | at most 0.3 V | ss_cold, Q 40 | drawn cells | P |
| powerdown_tank_min | -9 uV (-9 uV to 0.2 mV) | at least -0.1 V | tt, Q 40 | drawn cells | P |
| powerdown_src_min | -11 uV (-11 uV to 0.3 mV) | at least -0.1 V | tt, Q 40 | drawn cells | P |
| powerdown_src_end | 0.3 mV (-3 uV to 0.3 mV) | -50 to 50 mV | ff_hot, Q 10 | drawn cells | P |
| powerdown_gate_stress | 1.975 V (1.575 to 1.975) | at most 2.0 V | ff_hot, Q 40 | drawn cells | P |
| powerdown_current_noddd | 0.513 uA | at most 5 uA | ff_hot | drawn cells | P |
| bias_mirror_ratio | +0.71 % (+0.02 to +0.71) | -2 to 2 % | ff_hot | drawn bias block alone | P |
| dac_exponent_ratio | 2.02 % (0.14 to 2.02), 30 samples a corner | at most 3.1 % | ss_cold | drawn DAC alone | P |
| clamp_onset | 0.308 V (0.308 to 0.334) | 0.27 to 0.35 V | ff_hot | drawn clamp alone | P |

Against run M, the CI run of commit e3aaea7 in which only the core was drawn, the figures that moved with the
extraction of the DAC, bias block and clamp are explained in the design failure notes ("Rows moved by the drawn
DAC, bias block and clamp"). The largest moves are the regulated code at tt, Q 20, from 29 to 30 in the
whole-circuit wake-up, which took the re-wake from 119.5 to 122.5 us and its amplitude from 0.449 to 0.463 V,
and the TREF start-up at ff_hot, from 7.77 to 8.28 us. Run M gave the same figures as run L, the CI run of
commit d8bc835, to the digits shown, and the drift between CI runs of the same sources that runs H to J showed
came from Magic writing the extracted capacitors in another order on each run, which the extraction now fixes.

The drawn core's own configuration (signoff/lacoil_core.toml) passed DRC, LVS and extraction of all four drawn
cells in run P, and lvs caught its planted fault. Its phase-noise row stays open until the blocks that its
bench holds are drawn (see "Drawn cells"). The configurations of the bias block, DAC and clamp and the
re-wake's configuration ended SIGNOFF PASS. The datasheet (doc/datasheet.md) gives run L's figures with their
conditions, from before the DAC, bias block and clamp were drawn.

### Planted faults

signoff applies each planted fault in tests/faults/ to a copy of the project and expects its row or check to
fail there. All four were caught in run P. The two DAC faults change the drawing and the schematic alike and
rebuild the layout, since a fault in the schematic alone leaves the extracted DAC unlike its schematic and no
row can run.

| Fault | Slip | Caught by |
|---|---|---|
| dac_exponent_select.patch | the x4 replica pair is selected from E0 instead of E1, in the drawing and the schematic, which swaps the currents of exponents 1 and 2 | dac_monotonic_nominal (-74.2 %) |
| dac_replica_width.patch | the exponent replicas' current sources have six fingers instead of the core cell's eight, in the drawing and the schematic | dac_unit_current (6.44 to 6.55 uA) |
| kick_full_scale.patch | the sequencer kicks at full scale after a failed trial instead of at the lowest code cleared so far | logic_bench (42 failed checks) |
| unit_switch_line.patch | one unit cell of the group of 8 is wired to the line of the group of 4 in layout/core.py | lvs of lacoil_core |

The DAC select fault is judged on dac_monotonic_nominal, the DAC sweep without mismatch at the three corners,
because signoff reruns a fault's row at every corner and sample, and dac_monotonic's 30 mismatch runs had
taken 7 minutes after the rest of the sign-off. The replica fault moves a figure of the model. Every tail unit
then carries about 8/6 of its design current, and the DAC stays monotonic. In `signoff sim signoff/lacoil.toml
model --corner CORNER` on a copy with the patch applied (`patch -p1`), outside CI and before this revision,
the fit's regulated code fell from 31 to 24 at tt, and model_fit was still met, because the model is fitted to
the faulty DAC.

### Open rows

signoff/pending lists what is not met, and CI prints it.

- regulated_loop_gain misses after three recorded attempts, which the row names as out of reach
  (doc/attempts/ and the design failure notes, "Regulated loop gain with finger groups" and "Regulated loop
  gain with exponent and M3 groups").
- The drawn core's phase-noise row is judged on the schematics of the detector, comparator and squarer that
  its bench holds, and it stays open until they are drawn. The DAC, bias block and clamp are drawn and
  extracted there.
- CI time (ci-time) is over its aim and budget; see "CI time".

The phase noise is an estimate from .noise with the loop opened at the gate, the core device's drain noise
scaled to its large-signal gm (divided by the regulated loop gain). It sums the specification's six sources
and the clamp, detector, comparator and squarer, which add -44 to -17 dB against the tank's own loss. Flicker
upconversion is not counted there. The flicker bench below gives it as an estimate of its own.

### Tail margin

The phase-noise bench prints src_min_v, the lowest SRC of its steady transient at the regulated code, and
compliance_v, the SRC at which the tail at that code falls 1 % below its value at 0.45 V, swept with the core
device held off. Their difference, tail_margin_v, must be at least 50 mV at Q 10, 20 and 40 at every corner
(row tail_margin). The TREF replica's swing allowance is fed by a current set by the threshold difference of a
dense nfet_01v8 diode and an nfet_01v8_lvt follower (about 0.18 V) over a res_high_po of the allowance's own
type, so its drop no longer follows the resistor corner. On the earlier replica the bench measured -4.7 mV at
ff_hot, Q 10 and 47.5 mV at tt, Q 10 (`signoff sim`, extracted core, other blocks schematic). Run L:

| Corner | Q 10 | Q 20 | Q 40 |
|---|---|---|---|
| tt | 72 mV (code 50) | 279 mV (code 31) | 379 mV (code 13) |
| ss_cold | 71 mV (code 49) | 247 mV (code 31) | 326 mV (code 14) |
| ff_hot | 115 mV (code 52) | 338 mV (code 32) | 476 mV (code 14) |

The margin under mismatch was not measured. The wake-up deck prints src_trough_v, the lowest SRC over its final
5 us, and src_min_v, the lowest SRC from the first rise of EN, the power-down included.

### Power-down

When EN falls, two release switches in lacoil_clamp carry TANK and SRC down with TREF while the discharge switch
empties C_T. The TANK switch is a 5 V NMOS (nfet_g5v0d10v5, 4 x 5 um, L 0.5), because its gate sits at VSS
while TANK's crest reaches 2.63 V in START. The SRC switch is a core NMOS of one 5 um finger. Both are sized at
ss_cold, where VDDA - TREF is 0.35 to 0.40 V and they start as clamps before TREF falls. The pdentry bench
(core, DAC, bias and clamp, EN falling in START at full scale at Q 40 and at the settled code 49 at Q 10) gave
the figures below on the earlier clamp and, in run L, with the switches.

| Corner, Q | tank_min_v | src_min_v | gate_stress_v | src_end_v |
|---|---|---|---|---|
| tt, 10 | -0.016 V, now -5 uV | -0.375 V, now -4 uV | 1.816 V, now 1.775 V | -0.289 V, now 0 V |
| tt, 40 | -0.575 V, now -9 uV | -0.224 V, now -10 uV | 2.375 V, now 1.775 V | -0.028 V, now 0 V |
| ss_cold, 10 | -0.006 V, now -4 uV | -0.483 V, now -2 uV | 1.606 V, now 1.575 V | -0.385 V, now 0 V |
| ss_cold, 40 | -0.620 V, now -4 uV | -0.322 V, now -4 uV | 2.220 V, now 1.575 V | -0.103 V, now 0 V |
| ff_hot, 10 | 0.1 mV, now 0.2 mV | -0.169 V, now 0.3 mV | 1.994 V, now 1.975 V | -0.079 V, now 0.3 mV |
| ff_hot, 40 | -0.449 V, now 0.2 mV | -0.070 V, now 0.3 mV | 2.449 V, now 1.975 V | 0.078 V, now 0.3 mV |

The earlier figures come from `signoff sim` of the same deck on the earlier clamp. The stress window closes
once TREF and the tank are within 50 mV of VSS, after which the core rests with VDDA across it, as in any
power-down. In operation the switches' gates sit at VSS and they leak at most 1.1 nA (ff_hot, Q 40). The TANK
switch will need the thick-oxide layer when the clamp is drawn. At tt, Q 20 the switches moved neither the
amplitude (0.48734 against 0.48735 V) nor the phase noise (-133.47 dBc/Hz) of the phase-noise bench. The power-
down current rose from 0.17 to 0.51 uA at ff_hot, most of it the core device's leakage with SRC now held at
VSS.

The EN level shifter's input inverter runs on VDDA with a high-V_T PMOS, so EN low powers the macro down
whatever VDDD is. Before, with EN and VDDD at 0 V after a run, ENA stayed high and the macro drew 874 uA at
ff_hot (pd bench). Now it draws 0.513 uA (row powerdown_current_noddd). EN must still rise only once VDDA and
VDDD are valid.

### Reference flicker

At the regulated code the frequency moves by 5.9 to 9.9 MHz/A of tail current (flicker bench, run L), so the
reference's low-frequency noise reaches the phase noise through the bias mirror. The mirror's gate lines
toward the output branches run through 12 MOhm of res_high_po, with about 10 pF of PMOS gate to VDDA on the
current-source line. A timer bypasses both resistors for 12 to 13 us after EN, and a discharged 7.2 pF capacitor
shared with the gate line at EN removes most of the charge that the filter would otherwise need, so TREF and
the tail settle as before and the wake-up did not move (122.5 us at tt, Q 20 before and after, `signoff sim`).

The flicker bench (benches/flicker.py) takes, at Q 20 and the regulated code, the frequency's DC sensitivity to
the tail current, to IREF and to TREF from four transients at a fixed 2 ns maximum step, and the flicker part
of .noise in the tail current and in TREF at 10 kHz. Their product is the flicker estimate, flicker_pn10k_dbc.
It leaves out any rise of the sensitivity with frequency: a current injected at SRC at 10 kHz had moved the
frequency 1.7 to 1.8 times more than the DC figure in an earlier check, which would add up to 5 dB.

| Corner | Before the filter (`signoff sim`) | Run L | White estimate, run L | IREF noise for -130 dBc/Hz |
|---|---|---|---|---|
| tt | -130.1 dBc/Hz | -142.4 dBc/Hz | -133.5 dBc/Hz | 129 pA/sqrt(Hz) |
| ss_cold | -131.5 dBc/Hz | -144.2 dBc/Hz | -134.7 dBc/Hz | 191 pA/sqrt(Hz) |
| ff_hot | -128.7 dBc/Hz | -139.9 dBc/Hz | -132.1 dBc/Hz | 82 pA/sqrt(Hz) |

After the filter the IREF sink gives 28 to 33 % of the flicker estimate, and the blocks' own flicker, mostly
the DAC replica's, gives the rest (-141.5 dBc/Hz at ff_hot without the sink). The replica keeps its area: a larger replica built from
the unit cell's own devices needs a larger IB_DAC, and its own flicker already lies 11 dB below -130 dBc/Hz.
The datasheet gives the IREF noise limit. Pushing is now taken at a settled supply and reads 18.7 ppm at
ff_hot, 125 C in run L, against 9.7 ppm for the stepped deck without the filter in run H. How much of the rise
comes from the filter and how much from the change of deck was not separated.

## Sequencer testbench

tb/lacoil_seq_tb.sv checks rtl/lacoil_seq.sv in Icarus around a behavioural envelope of the oscillator
(tb/lacoil_envelope.sv). The tank amplitude A follows dA/dt = A (G(A, I) Rp - 1) / (2 Rp C), stepped every
10 ns, where G(A, I) is the Verilog-A model's negative conductance (Oscillator model, "Equations"): the
describing function of i = g I tanh(v / V_s), with V_s = V_ref (I / I_ref)^n and the tail current
I = I_u (16 + M) 2^E. The envelope tabulates the describing function of tanh once at the start. The steady
amplitude is where G(A, I) Rp = 1, limited to the swing of 1.2 V. The detector holds the largest amplitude
since DRST fell, and the comparator reports it against the trip on each rising CLK edge. Its verdict is random
while VTH settles after EN and while the detector recovers after DRST, so the search may use only the samples
that the sequencer counts.

tb/envelope.svh is generated by tb/envelope.py (`make envelope`) from the model sweeps' results. It holds the
model bench's fit of g, V_ref, n, I_u and the chip capacitance at tt, ss_cold and ff_hot, and the det bench's
trip at each corner. The TREF start-up is the trefstart bench's in CI run F, and the regulated code, amplitude
and wake-up of run F's whole-circuit runs are printed beside each case for comparison.

| Check | Cases | Passes when |
|---|---|---|
| search | tt at Q 10, 20, 30 and 40; ss_cold and ff_hot at Q 10 and 40 | READY within 150 us of EN, code within one of the lowest code whose steady amplitude clears, amplitude within 10 % of steady at READY, each decision away from that code as the steady verdict, READY and CODE held for 30 us |
| power-down | EN low after READY, during START, in the detector's recovery, in a decision, for 300 ns, on a clock edge, with CLK stopped | CODE 0, DRST 1, READY 0, NOOSC 0 and CMP 0 at once and for 20 us, then a new search passes |
| EN edge | EN rising on a clock edge, 1 ps before and 1 ps after one | the search passes |
| CLK stopped | 20 us low in a trial, high in a decision, after READY, and while EN rises | outputs hold, and the search passes |
| no sensor | the tank never grows | CODE stays 63, NOOSC and READY rise, and hold |
| reset | EN unknown for 3 cycles from an unknown start, then low | no output unknown on any cycle once EN has fallen |

Each check prints a line, and tb/run.py prints the failed checks as failures and the unknown outputs as
unknown_outputs. The planted logic fault (tests/faults/kick_full_scale.patch) kicks at full scale after a
failed trial, which ends every Q 40 search at code 10 and every tt, Q 20 search at code 27 (42 failures).

## Drawn cells

Four of the seven analog blocks are drawn, each by a short script of its own in layout/ that draws with
klayout.db and the shared functions of layout/draw.py. layout/extract.py extracts each one in Magic,
capacitance only, and every bench of signoff/lacoil.toml, lacoil_core.toml and lacoil_rewake.toml simulates
the extracted netlists of these four. The detector, comparator and squarer are not drawn yet and are simulated
from their schematics.

| Cell | Size | Area | Wiring capacitance | Own row |
|---|---|---|---|---|
| lacoil_core | 522.0 x 890.6 um | 464,890 um2 | 12.7 pF | phase_noise (lacoil_core.toml) |
| lacoil_bias | 622.0 x 808.9 um | 503,116 um2 | 13.5 pF | bias_mirror_ratio |
| lacoil_dac | 217.8 x 218.1 um | 47,500 um2 | 1.51 pF | dac_exponent_ratio |
| lacoil_clamp | 44.6 x 41.3 um | 1,843 um2 | 0.13 pF | clamp_onset |

The areas and wiring capacitances come from the lvs and pex checks of run P. The four cells together cover
1,017,349 um2.

The bias block, DAC and clamp each have an analog configuration of their own (signoff/lacoil_bias.toml,
lacoil_dac.toml and lacoil_clamp.toml). Each includes the locked blocks limits, whose corners are the
specification's, and adds one row from a bench that holds that block alone, with its limit's reason in the
row's about.

| Row | Limit | Why |
|---|---|---|
| bias_mirror_ratio | IB_DAC within 2 % of four times IREF | the DAC unit current may sit 10 % from its 5 uA, and the mirror takes a fifth of that |
| dac_exponent_ratio | each x2 step of the unit current within 3.1 % of 2, 30 mismatch samples a corner | a step 1/32 below 2 would make the tail current fall across an exponent boundary |
| clamp_onset | 0.27 to 0.35 V on TANK for 40 uA | the clamp stays off at the lowest regulated trough and holds START's trough above 0.05 V |

![lacoil_core as drawn](doc/core_layout.png)

### Core

layout/core.py draws lacoil_core with klayout.db into build/layout/lacoil_core.gds. The core device's eight
fingers sit in one p-well on SRC inside a deep n-well on VDDA, with the gate contacted at both ends and the
gate resistor above. C1 and C2 are 345 MIM units of 30 x 30 um in 15 columns of 23, ordered BABBABABABABBAB
so that both share a centroid. The 31 active tail unit cells and one dummy at the centre form a 4 x 8 array
in a point-symmetric pattern, and a ring of 28 dummies surrounds it, 60 cells in 6 rows of 10.

The dummy cells have every terminal on VSS, in the layout and in the schematic (lacoil_core_dummy), so that
no node of theirs floats in simulation. layout/extract.py extracts the cell in Magic, capacitance only, merges
parallel fingers of equal size into one device, and drops the transistors whose four terminals are one net,
which are the dummies'. A merged device carries mult=N beside m=N, because the kit's mismatch scales as
1/sqrt(l w mult) and would otherwise draw one finger's mismatch for all N. The extraction then sorts its
elements, writes each capacitor's nets in name order and renumbers them, because Magic writes the same
elements in another order on each run and the simulated figures move with the netlist's order (push_ppm by up
to 1.1 ppm between two runs of the same GDS before). tests/test_extract.py checks both on shuffled copies of a
small extraction and on two extractions of the drawn core, which are byte-identical. The simulated core holds
94 transistors, 345 MIM units and the gate resistor. signoff matches the drawn cell against the schematic
(527 devices and 11 ports in run L) and simulates the extracted netlist in every bench. Its wiring adds
12.7 pF, the largest part 3.4 pF from SRC to TREF, under 1 % of C2.

signoff/lacoil_core.toml holds the drawn core's one row, the phase-noise estimate, and the planted layout
fault (one cell of the group of 8 wired to M2's line), which lvs catches. signoff judges a row on extracted
netlists only when every cell that its bench holds has a layout. The phase-noise bench sums the noise of the
detector, comparator and squarer, so it holds those three blocks as the macro wires them, and the row stands in
signoff/pending until they are drawn. The same runs with the four drawn cells extracted are printed as its
schematic item.

### DAC

![lacoil_dac as drawn](doc/dac_layout.png)

layout/dac.py draws the DAC's eight exponent replicas with the core's own unit cell function, so that they have
the unit cell's devices, fingers, pitch and orientation. They sit as a 2 x 4 common-centroid group inside a
ring of 16 dummy cells: the four SEL8 replicas at the corners, the SEL4 pair on the diagonal and the ENA and
SEL2 replicas about the centre. The dummies have every terminal on VSS in the layout and in the schematic
(lacoil_dac_dummy). The decoder, the power-down switches, the cascode-bias replica and both filter resistors
share one row below, with the ten bypass capacitors in two columns of five under them.

### Bias block

![lacoil_bias as drawn](doc/bias_layout.png)

layout/bias.py draws the bias block flat, with C_T as five rows of 100 x 20 um fingers at the bottom and the
three MIM capacitors over its top row. Above C_T lie the two gate-line filter chains of thirty 400 um
segments, the other resistors and MOS filter capacitors, and the rows of devices. The main mirror is one row of
41 units with a dummy at each end, its diode at the centre, and every branch of more than one unit shares that
centroid. The TREF replica's mirror and its headroom twins are common-centroid in the same way. Every terminal
rises to a track in the channel above its row, and each net has one trunk at the right, a fixed rule of the
script. The tracks are ordered so that PG does not run beside PGD, whose coupling would bypass the gate-line
filter (design failure notes, "Gate filter bypassed by wiring capacitance").

The extraction is flat and renumbers the devices, so the phase-noise bench finds the TREF loop's devices by
their connections rather than their names (design failure notes, "Probes of renumbered devices").

### Clamp

![lacoil_clamp as drawn](doc/clamp_layout.png)

layout/clamp.py draws the onset replica beside the clamp device, both from the same 5 um fingers in one row
with a shared gate bar. The 5 V TANK release switch sits in its own thick-oxide island. The onset resistor of
four 37.5 um segments lies above the row, and the 3.2 pF gate hold covers the cell.

## Sequencer flow

flow/run.py takes rtl/lacoil_seq.sv through the kit's stock OpenROAD-flow-scripts flow in $FLOW_HOME for
sky130hd, with flow/config.mk and the constraints in flow/lacoil_seq.sdc. Yosys reads the SystemVerilog
through its built-in slang front end. The flow works in build/flow, or in the bench's folder when signoff
runs it, and the script deletes the previous run's results first. After its final report the flow sources
flow/final_checks.tcl, which writes the worst endpoint of each path group at each corner and the antenna
count of the routed block to 6_lacoil_checks.rpt. The script adds the router's final DRC count from its
stage metrics and prints violations, setup_slack_ns and hold_slack_ns, the worst over both corners. A
missing report or a line it does not understand stops it with a non-zero exit.

| Constraint | Value |
|---|---|
| Clock on CLK | 1 MHz |
| Slow Liberty corner | sky130_fd_sc_hd ss, -40 C, 1.60 V (the ss_cold corner) |
| Fast Liberty corner | sky130_fd_sc_hd ff, -40 C, 1.95 V (the fastest view at the top logic supply) |
| Derate | 0.95 early, 1.05 late, on every delay |
| CMP input delay | 200 ns latest, 0 ns earliest |
| Output delay | 200 ns latest, 0 ns earliest, 10 fF load |
| EN | asynchronous, into the two-flop synchroniser, not timed |
| Repair margin | 0.1 ns for hold |

The routed block holds 41 flip-flops and 353 cells with taps on a die of 90.1 x 90.1 um.
In `make flow` on one core, in `signoff sim` on two threads and in the flow bench of run H, it closed with
the same figures, no routing DRC and no antenna violation. Parasitics come from OpenRCX at the platform's one
extraction corner, and both Liberty corners use them.

| Corner | Worst setup slack | Worst hold slack | Hold endpoint |
|---|---|---|---|
| slow | 794.89 ns | 0.425 ns | CMP into the NOOSC flop |
| fast | 798.74 ns | 0.113 ns | CMP into the NOOSC flop |

The whole flow took 2.2 and 2.5 CPU minutes in two runs on one core (NUM_CORES=1, 132 and 150 s wall), and 1.9
CPU minutes in run H on two threads, most of it in the router's pin access and detailed routing. flow/run.py
removes the calling make's job server from the flow's environment, because the stock synthesis rule runs twice
at once under a parallel make (design failure notes, "Flow bench under a parallel make"). The script uses two
threads unless NUM_CORES says otherwise.

## Using it

You need the tools of this machine on PATH: ngspice 45, Icarus Verilog, Magic, OpenVAF, Python 3 with NumPy and
pytest, $PYTHON_EXE with the klayout module, and signoff. The flow needs OpenROAD-flow-scripts in $FLOW_HOME,
with OpenROAD and Yosys, and the kit in $PDK_ROOT. signoff is the project's sign-off tool, and the
project needs it to judge every row. Its last line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF
OPEN means that everything that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | builds the sequencer for d_cosim and runs the wake-up at tt, Q 20; prints wake_us, amp_v, code and iact_ma among the figures |
| `make seqtb` | runs the sequencer's Icarus testbench in build/seqtb/ and prints failures and unknown_outputs |
| `make layout` | draws the core, DAC, bias block and clamp and extracts them (needs PYTHON_EXE with the klayout module, and Magic) |
| `make layout-plot` | renders each drawn cell to doc/CELL_layout.png |
| `make model` | compiles the Verilog-A model of tank, core and chip capacitance into build/model/lacoil.osdi (doc/model.md) |
| `make flow` | takes the sequencer through the OpenROAD flow in build/flow; prints violations, setup_slack_ns and hold_slack_ns |
| `make model-sweeps` | fits the model at tt, ss_cold and ff_hot, sweeps it over Q and code, and writes doc/model_sweeps.md, outside CI |
| `make envelope` | writes tb/envelope.svh from the model sweeps' fits and trips |
| `make plots` | draws the datasheet's plots and writes doc/plots.md, in a venv under build/ that holds matplotlib, outside CI |
| `make test` | runs the Python tests, then `signoff run` on the configurations in signoff/ side by side, each line prefixed with its configuration's name |

CI (`.ci/run`) installs what it uses, builds from source, runs `make test` and prints signoff/pending.
`make crossings` runs the blocks' shortest benches at the crossings outside CI (doc/crossings.md).

### CI time

`make test` runs the six configurations side by side: lacoil.toml (the specification's rows and most of the
project's), lacoil_core.toml (the drawn core), lacoil_rewake.toml (the second wake-up, in a configuration of
its own so that it starts beside the first wake-ups instead of after every locked row's benches) and the
configurations of the drawn bias block, DAC and clamp.

| Run | Commit | Wall time on 8 cores | CPU minutes | Verdicts |
|---|---|---|---|---|
| K | 3b3b1cc | 30.5 min | 210 | OPEN, OPEN, PASS |
| L | d8bc835 | 32.8 min | 229 | OPEN, OPEN, PASS |
| M | e3aaea7 | 25.8 min | 187 | OPEN, OPEN, PASS |
| N | 06a67b0 | 31.1 min | 234 | FAIL, OPEN, PASS, PASS, PASS, PASS |
| P | 6208777 | 35.3 min | 248 | OPEN, OPEN, PASS, PASS, PASS, PASS |
| Q | f26f7ae | 49.6 min | 338 | OPEN, OPEN, PASS, PASS, PASS, PASS |

Each run took `/usr/bin/time` around `.ci/run` in a fresh clone with an empty HOME on an 8-core machine,
builds, layout, Python tests, the sign-offs and the planted faults included. Runs K to M had the core alone
drawn. Run N was the first with the DAC, bias block and clamp drawn. It failed, because the two DAC faults
still patched the schematic alone and the flicker and compliance benches stopped at ss_cold (design failure
notes, "Probes of renumbered devices", "Compliance ladder with the drawn blocks" and "Flicker runs cut their
step at the squarer's edges"). Run O, of commit cb4b10f, carried the same two bench errors and was stopped
after 33 minutes. Run P passed. Run Q, timed by the shell's `time`, carries a tidy of the search and layout
code (958ee72) and changes to documents after run P. It passed with the same open rows, but each of its seven
wake-ups took 26.1 to 28.3 minutes by the measure of the table below, against 19.5 to 20.8 in run P. The cause
of the slowdown was not traced.

No run meets the budget of 150 CPU minutes, and runs P and Q also miss the aim of 30 minutes on 8 cores. A
2-core machine would need at least 124 minutes for run P. The item stands in signoff/pending as ci-time. The
seven wake-ups and the re-wake, which the specification's rows and the re-wake's row need as whole-circuit
runs, took about 166 of run P's minutes, against about 120 in run M, because every whole-circuit run now
simulates the extracted DAC and bias block. The budget cannot be met while each of them takes more than about
10 minutes. The settings and structures tried on the wake-up deck are in the design failure notes ("Dummy
cells slowed every whole-circuit run" and "Simulator settings for the wake-up deck") and in "signoff, ngspice
and kit notes" (section ngspice).

| Deck | Runs in CI | Minutes a run | Minutes in all |
|---|---|---|---|
| wake | 7 | 19.5 to 20.8 | 143.6 |
| rewake | 1 | 22.8 | 22.8 |
| push, one temperature | 9 | 2.8 to 3.6 | 28.0 |
| pnoise, one Q | 12 | 1.4 to 3.9 | 28.1 |
| search, one sample | 5 | 1.7 to 4.0 | 11.6 |
| flicker | 3 | 3.5 to 3.8 | 10.7 |
| dac | 33 | 0.1 to 0.5 | 10.2 |
| model | 3 | 1.7 to 1.9 | 5.4 |
| pdentry | 6 | 0.4 to 0.8 | 3.4 |
| start | 6 | 0.4 to 0.5 | 2.5 |
| pd | 1 | 2.2 | 2.2 |
| dacratio | 90 | under 0.1 | 1.7 |
| flow | 1 | 1.4 | 1.4 |
| det, compliance | 6 | 0.2 to 0.3 | 1.5 |
| sqloop, sqstart, trefloop, trefstart, seqtb, biasmirror, clampon | 19 | under 0.2 | 0.5 |

The table gives, for each run of run P, the time from the first to the last file written in its folder under
build/signoff, with up to eight runs sharing the eight cores. Each run is one ngspice process on one thread,
so its time is close to its CPU time on a loaded core. The same decks run faster on a quiet core: the wake-up
at tt, Q 20 of commit 3b3b1cc took 12.2 CPU minutes beside five other runs, and the phase-noise bench took 3.5
CPU minutes for its three Q at tt on an otherwise idle machine at commit e3aaea7. DRC, LVS and extraction of
the drawn cells took about 13 more minutes of run P by signoff's own times, 3.3 of them for the bias block's
DRC in its own configuration and 4.9 for the DRC of all four cells in the core's.

Drawing the DAC, bias block and clamp changed the wake-up deck's time as follows. Each line is one run of
`signoff sim CONFIG wake --corner tt --at q=20 --samples 0` on a copy of signoff/lacoil.toml that lists only
the named cells as drawn, at the circuits of commit d9034a0, with three to five other runs on the machine.

| Cells extracted | CPU seconds | Against the core alone |
|---|---|---|
| core, with the DAC's schematic as it was before it was drawn | 540 | |
| core and DAC | 601 | +11 % |
| core and bias block | 622 | +15 % |
| core and clamp, with the DAC's schematic holding its 16 dummy cells | 681 | -1 % against 690 with the same DAC schematic and the clamp's |

The dummy cells that the drawn DAC added to its schematic cost 28 % (690 against 540 s) while the DAC is
simulated from its schematic, but nothing once it is extracted, because the extraction drops them.

Dropping the extracted capacitors under 0.1 fF (402 of the bias block's 1,322, 14 fF of its 13.5 pF, and 269 of
the other three cells') took the same wake-up with all four cells extracted from 736 to 704 CPU seconds, 4 %,
with the same figures, in two runs side by side. The extraction keeps every capacitor, since 4 % does not
change whether the budget is met.

The phase-noise bench starts each trial at the trip amplitude and runs it 24 us instead of 40 us, which took its
run at tt, Q 20 from 3.6 to 2.2 CPU minutes with the same code, amplitude and estimate. It then predicts each
trial's code from the amplitudes found so far, with the amplitude taken as linear in the tail current, and ends
at the code that a binary search gives. At tt it found codes 50, 31 and 13 for Q 10, 20 and 40 in 5, 3 and 4
trials where the binary search took 6 or 7. The compliance bench sweeps in 25 mV steps and then in 2 mV steps
around the crossing, which took it from about 1.2 to 0.3 CPU minutes for the same compliance within 0.5 mV. The
DAC's planted fault is judged on the nominal row, 3 runs in place of 30.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, the top level lacoil.spice, the analog level and its wire estimates, the sequencer's simulation view |
| rtl/, mk/ | the sequencer and its Icarus build |
| flow/ | the sequencer's OpenROAD flow script, its configuration, constraints and final checks |
| tb/ | the sequencer's testbench, the oscillator's envelope, its parameters and their generator, the bench's runner |
| benches/ | ngspice decks, their post scripts, the phase-noise and model command benches and the model sweeps |
| lacoil/ | Python measurement code: phase noise, noise tables, waveforms, wake-up figures, the model fit and sweeps, datasheet figures |
| model/ | the Verilog-A model, compiled by `make model` |
| signoff/ | lacoil.toml, lacoil_core.toml, lacoil_rewake.toml, one configuration for each other drawn cell, the locked limits files, pending |
| crossings/ | the crossings' configuration, run by `make crossings` outside CI |
| layout/ | one drawing script for each drawn cell, the drawing functions that they share (draw.py), the extraction and the picture, run by `make layout` and `make layout-plot` |
| tests/ | pytest, tests/cases/, tests/faults/ |
| doc/ | datasheet, design review table, design failure notes, the loop-gain attempts' records (doc/attempts/), crossings, the oscillator model and its sweeps, the plots and their generator, the drawn cells' pictures |
