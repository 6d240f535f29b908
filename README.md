# lacoil

lacoil is a power-gated Colpitts oscillator macro on SKY130 for the inductance-to-frequency front end of an
industrial position sensor. It drives an off-die sensor tank (4.7 uH with 330 pF, Q 10 to 40) near 3.35 MHz,
regulates the tank amplitude near 0.47 V peak with a 6-bit floating-point tail DAC, and hands the tank's
frequency, divided by two, to the sensor chip's counter. When EN rises, a sequencer sets the tail to full
scale, binary-searches the 64 codes for the lowest one that clears the detector threshold, and asserts READY.

The core is a common-drain nfet_01v8_lvt in its own p-well tied to its source, with a cap_mim_m3_1 divider
(C1 250.9 pF, C2 376.4 pF) sized from the exact negative conductance G = gm k(1-k)/(1+r^2). It runs as a
weakly nonlinear large-signal LC amplifier, fed by 31 source-switched cascoded unit cells of 5 uA (16 always
on, groups of 8, 4, 2 and 1) whose bias an exponent replica scales by 1, 2, 4 or 8.
The core's p-well sits in a deep n-well on VDDA. A trough clamp, an NMOS from TREF into TANK whose onset a
replica holds near 0.3 V above VSS, keeps the core's gate oxide within 2.0 V while START drives the tank at full
scale.

## Block diagram

```
 IREF (10 uA sink) --> lacoil_bias: cascode PMOS mirror, EN level shifter, TREF replica and buffer, C_T 2 nF
                          |  IB_DAC, IB_DET, IB_SQ, IB_CL, ENA, ENA_B  |
 sensor L || C || Rp:  TANK -------------------------------------- TREF
                          |                                          |
 lacoil_core:  core device (gate TANK, drain VDDA, source and p-well SRC), C1 TANK-SRC, C2 SRC-TREF,
               31 tail unit cells on SRC switched by CODE[3:0]
 lacoil_dac:   exponent replica (x1 x2 x4 x8) selected by CODE[5:4], cascode bias, filtered and bypassed lines
 lacoil_clamp: NMOS from TREF into TANK, gate from a replica diode on V_ON = I_CL R_ON, off in power-down
 lacoil_det:   TANK --> peak follower --> PK        VTH --> threshold follower (1/9 width) --> TH
 lacoil_cmp:   StrongARM on CLK, PK against TH, SR latch held low in power-down --> CMP
 lacoil_sq:    SRC --> C_sq --> resistive-feedback inverter --> buffer --> SQ --> dfrbp (divide by 2) --> FOUT
 lacoil_seq:   SystemVerilog sequencer, cosimulated with d_cosim: CLK, EN, CMP --> CODE[5:0], DRST, READY, NOOSC
```

circuits/lacoil_analog.spice wires every analog block into one level with the code lines, DRST and CMP as
ports. circuits/lacoil.spice adds the sequencer and the counter flop to it. The benches that set the code
themselves (push, search) drive the analog level directly.

## Pins

| Pin | Type | Level | Function |
|---|---|---|---|
| VDDA | supply | 1.6 to 2.0 V | analog supply |
| VDDD | supply | 1.6 to 1.95 V | logic supply, sequencer, code buffers, counter flop |
| VSS | ground | 0 V | common ground |
| TANK | analog | TREF +/- 0.6 V regulated | sensor hot end, core gate |
| TREF | analog out | 1.05 to 1.25 V | sensor cold end, tank DC level |
| IREF | analog in | 10 uA sink | reference, pulled out of the mirror by your sink; tied to VSS in power-down |
| VTH | analog in | TREF + 0.45 V | detector threshold; must be within 10 mV of TREF + 0.45 V 15 us after EN rises |
| CLK | in | VDDD | 1 MHz, sequencer and comparator |
| EN | in | VDDD | high runs, low powers down; keep it low until VDDD is valid |
| READY | out | VDDD | the search is done and the code is held |
| NOOSC | out | VDDD | full scale never cleared the threshold; CODE stays at 63 |
| CODE[5:0] | out | VDDD | regulated code, exponent CODE[5:4], mantissa CODE[3:0] |
| FOUT | out | VDDD | counter flop output, half the tank frequency |

During START the tank swings beyond its regulated range. The trough clamp holds TANK's trough at 0.058 V or
more at the signed-off corners, and the crest reaches 2.61 V at most (start bench, Q 40, schematic, at the
signed-off corners and the crossings). Before TREF rises, TANK rests at VSS, so the supply itself stands across the core's gate and drain,
as in power-down.

## Results

Every figure below is from the schematic (kind models; no block is drawn yet) and comes from run C, the CI
run (`.ci/run`, whole `signoff run signoff/lacoil.toml`) of commit b913e9e in a fresh clone. Ranges give the
lowest and highest value over the corners, Q values, temperatures or samples that the row asks for.

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| wakeup | 119.5 us (116.5 to 119.5) | at most 150 us | ff_hot, Q 10 | schematic | C |
| amplitude | 0.446 V (0.446 to 0.462) | 0.40 to 0.60 V | ff_hot, Q 10 | schematic | C |
| amplitude_mismatch | 0.439 V (0.439 to 0.456), 5 samples | 0.40 to 0.60 V | tt, Q 20 | schematic | C |
| phase_noise (estimate) | -132.0 dBc/Hz (-134.5 to -132.0) | at most -125 | ff_hot | schematic | C |
| phase_noise_stretch (estimate) | -132.0 dBc/Hz | at most -130 | ff_hot | schematic | C |
| pushing | 26.3 ppm (3.8 to 26.3) | at most 500 ppm | ff_hot, -40 C | schematic | C |
| pushing_stretch | 26.3 ppm | at most 100 ppm | ff_hot, -40 C | schematic | C |
| powerdown_current | 0.167 uA | at most 5 uA | ff_hot | schematic | C |
| active_current | 0.418 mA | at most 1.0 mA | tt, Q 20 | schematic | C |
| model_fit | not built | at most 10 % | | | |
| function_typical | 1.000 | 0.999 to 1.001 | tt, Q 20 | schematic | C |
| function | 1.000 at every corner | 0.999 to 1.001 | | schematic | C |
| dac_monotonic | 2.56 % (2.56 to 3.27), 10 samples | at least 0 | ss_cold | schematic | C |
| squarer_stability | 56.0 deg (56.0 to 65.2) | at least 45 deg | tt | schematic | C |
| squarer_startup | 2.86 us (1.94 to 2.86) | at most 10 us | ss_cold | schematic | C |
| tref_stability | 79.6 deg (79.6 to 84.1) | at least 45 deg | tt | schematic | C |
| tref_startup | 9.11 us (8.39 to 9.11) | at most 10 us | ss_cold | schematic | C |
| logic_bench, logic_reset | not built | 0 | | | |
| flow_violations, flow_setup_slack, flow_hold_slack | not built | 0, 0 ns, 0 ns | | | |

Rows of the project's own:

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| det_trip | 0.440 V (0.440 to 0.452) | 0.43 to 0.51 V | ff_hot | schematic | C |
| regulated_loop_gain | 1.25 to 3.19 (tt: 1.48, 2.14, 2.69 at Q 10, 20, 40) | 1.3 to 2.0 | ss_cold, Q 40 | schematic | C |
| start_gate_stress | 3.24 V (1.60 to 3.24) | at most 2.0 V | ff_hot, Q 40 | schematic | C |
| start_pwell_forward | 0.89 V (0.04 to 0.89) | at most 0.3 V | ff_hot, Q 40 | schematic | C |
| rewake_wakeup, rewake_amplitude | 122.5 us, 0.468 V | at most 150 us; 0.40 to 0.60 V | tt, Q 20 | schematic | C |

Rows not met and parts not built yet are listed in signoff/pending, which CI prints. The phase noise is an
estimate from .noise with the loop opened at the gate, the core device's drain noise scaled to its
large-signal gm (divided by the regulated loop gain). Flicker upconversion is not counted.

## Using it

You need the tools of this machine on PATH: ngspice 45, Icarus Verilog, Python 3 with NumPy and pytest,
and signoff. signoff is the project's sign-off tool, and the project needs it to judge every row. Its last
line is the verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands
in signoff/pending.

| Command | What it does |
|---|---|
| `make sim` | builds the sequencer for d_cosim and runs the wake-up at tt, Q 20; prints wake_us, amp_v, code and iact_ma among the figures |
| `make test` | runs the Python tests, then `signoff run` on each configuration in signoff/ |

CI (`.ci/run`) installs what it uses, builds from source, runs `make test` and prints signoff/pending.
`make crossings` runs the blocks' shortest benches at the crossings outside CI (doc/crossings.md).

The CI run of commit 3c82bdc in a fresh clone with an empty HOME ended SIGNOFF OPEN with every failure on
the pending list. It took 53 minutes on 8 cores and 298 CPU minutes, against the aims of 30 minutes and 200
CPU minutes, so CI is still over its budget and would pass 120 minutes on 2 cores. The dac bench is the
largest share: its mismatch samples and the planted fault's rerun take 1 to 5 minutes a run at ss_cold and
ff_hot, where each code step falls back to gmin stepping. Wall minutes a run under CI's load were about 13 to
14 for each wake deck, 17 for rewake, 1.4 to 2.0 for push, 1.6 to 2.1 for pnoise, 0.9 to 1.3 for search and
0.3 for start. These are wall minutes with 8 runs sharing 8 cores, taken from the run folders' file times;
minutes on one core alone were not measured for every deck. In a run of its own at tt, Q 20 (schematic, not
the CI run) the shortened wake deck gave the same figures as the earlier deck (wake_us 119.5 us both, amp_v
0.45097 and 0.45089 V, f 3.35785 and 3.35786 MHz over the same window, count ratio 1), and the shortened
rewake deck gave wake_us 122.5 us and amp_v 0.468 V, as in run C. The pushing_stretch row is printed as not measured,
because the push deck sets VDDA to 1.6 and 2.0 V itself and never uses the corner's supply.

The results table above comes from the earlier run C and does not yet show this run's figures.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, the top level lacoil.spice, the sequencer's simulation view |
| rtl/, mk/ | the sequencer and its Icarus build |
| benches/ | ngspice decks, their post scripts and the phase-noise command bench |
| lacoil/ | Python measurement code: phase noise, noise tables, waveforms, wake-up figures |
| signoff/ | lacoil.toml, the locked lacoil.limits.toml, pending |
| crossings/ | the crossings' configuration, run by `make crossings` outside CI |
| tests/ | pytest, tests/cases/, tests/faults/ |
| doc/ | design review table and design failure notes |
