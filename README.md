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

The datasheet (doc/datasheet.md) is the user guide: pins, sequencing, electrical characteristics, area,
power-down and the conditions of use. The Verilog-A model is described in doc/model.md.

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

During START the tank swings beyond its regulated range. Its crest reaches 2.63 V at most (start bench,
ss_cold, Q 40, run H), and the trough clamp keeps the core's gate oxide within 2.0 V (start_gate_stress,
1.950 V at most). Before TREF rises, TANK rests at VSS, so the supply itself stands across the core's gate
and drain, as in power-down.

## Results

Every figure below comes from run H, the CI run of commit 7d30041 (`.ci/run`, `signoff run` on both
configurations) in a fresh clone with an empty HOME. In every bench that holds the core, the core is the
extracted layout (Magic, capacitance only) and the other blocks are schematics, so signoff prints these rows
as "met on the schematic". Ranges give the lowest and highest value over the corners, Q values, temperatures
or samples that the row asks for.

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| wakeup | 119.5 us (116.5 to 119.5) | at most 150 us | ff_hot, Q 10 | extracted core | H |
| amplitude | 0.440 V (0.440 to 0.457) | 0.40 to 0.60 V | ff_hot, Q 40 | extracted core | H |
| amplitude_mismatch | 0.443 V (0.443 to 0.462), 5 samples | 0.40 to 0.60 V | tt, Q 20 | extracted core | H |
| phase_noise (estimate) | -132.1 dBc/Hz (-134.6 to -132.1) | at most -125 dBc/Hz | ff_hot | extracted core | H |
| phase_noise_stretch (estimate) | -132.1 dBc/Hz | at most -130 dBc/Hz | ff_hot | extracted core | H |
| pushing | 9.7 ppm (2.3 to 9.7) | at most 500 ppm | ff_hot, 125 C | extracted core | H |
| pushing_stretch | not measured, see below | at most 100 ppm | | | H |
| powerdown_current | 0.171 uA | at most 5 uA | ff_hot | extracted core | H |
| active_current | 0.435 mA | at most 1.0 mA | tt, Q 20 | extracted core | H |
| model_fit | 1.79 % (0.86 to 1.79) | at most 10 % | ff_hot, Q 20 | model and extracted core | H |
| function_typical | 1.000 | 0.999 to 1.001 | tt, Q 20 | extracted core | H |
| function | 1.000 at every corner | 0.999 to 1.001 | | extracted core | H |
| dac_monotonic | 2.27 % (2.27 to 3.36), 10 samples a corner | at least 0 | ff_hot | extracted core | H |
| squarer_stability | 56.0 deg (56.0 to 65.2) | at least 45 deg | tt | schematic | H |
| squarer_startup | 2.86 us (1.94 to 2.86) | at most 10 us | ss_cold | schematic | H |
| tref_stability | 79.6 deg (79.6 to 84.1) | at least 45 deg | tt | schematic | H |
| tref_startup | 7.44 us (5.89 to 7.44) | at most 10 us | ss_cold | schematic | H |
| logic_bench | 0 failed checks of 261 | 0 | | RTL, envelope from the model's fit | H |
| logic_reset | 0 unknown outputs | 0 | | RTL | H |
| flow_violations | 0 | 0 | | routed sequencer | H |
| flow_setup_slack | 794.89 ns | at least 0 ns | slow Liberty | routed sequencer | H |
| flow_hold_slack | 0.113 ns | at least 0 ns | fast Liberty | routed sequencer | H |

Rows of the project's own:

| Row | Figure | Limit | Worst corner | Source | Run |
|---|---|---|---|---|---|
| rewake_wakeup, rewake_amplitude | 119.5 us, 0.449 V | at most 150 us; 0.40 to 0.60 V | tt, Q 20 | extracted core | H |
| dac_unit_current | 4.83 uA (4.83 to 5.06) | 4.5 to 5.5 uA | ss_cold | extracted core | H |
| det_trip | 0.440 V (0.440 to 0.452) | 0.43 to 0.51 V | ff_hot | schematic | H |
| tail_compliance | 0.302 V (0.214 to 0.302) | at most 0.35 V | ff_hot | extracted core | H |
| regulated_loop_gain | 1.26 to 3.14; missed | 1.3 to 2.0 | ss_cold, Q 40 | extracted core | H |
| start_gate_stress | 1.950 V (1.549 to 1.950) | at most 2.0 V | ff_hot, Q 40 | extracted core | H |
| start_pwell_forward | -0.203 V (-1.002 to -0.203) | at most 0.3 V | ss_cold, Q 40 | extracted core | H |
| clamp_gate_stress | 1.950 V (1.549 to 1.950) | at most 2.0 V | ff_hot, Q 10 | extracted core | H |
| clamp_pwell_forward | -0.192 V (-1.050 to -0.192) | at most 0.3 V | ss_cold, Q 40 | extracted core | H |

Runs I and J repeated the whole CI. Run I, of commit 0d62236, followed the move of the model and phase-noise
benches to one shared fixture, which writes the same decks. Run J, of commit 5d7073b, followed the move of the
model bench's deck, constants and settle test into lacoil/sweeps.py, after which the model bench at tt printed
the same figures as before. Both ended SIGNOFF OPEN on both configurations with every figure as in run H
except two. amplitude_mismatch was 0.440 V at its least (sample 4) in both, and pushing was 9.2 ppm (ff_hot,
27 C) in run I and 9.1 ppm (ff_hot, 125 C) in run J. Both benches run with fixed seeds, yet these two figures
move between runs of the same sources by a few millivolts and tenths of a ppm for a reason that was not
traced.

The drawn core's own configuration (signoff/lacoil_core.toml) passed DRC, LVS (527 devices and 11 ports) and
extraction in run H, and lvs caught its planted fault. Its phase-noise row stands open for the tool reason
given under "Drawn core". The datasheet (doc/datasheet.md) gives the same figures with their conditions.

### Planted faults

signoff applies each planted fault in tests/faults/ to a copy of the project and expects its row or check to
fail there. All four were caught in run H.

| Fault | Slip | Caught by |
|---|---|---|
| dac_exponent_select.patch | the x4 replica pair is selected from E0 instead of E1, which swaps the currents of exponents 1 and 2 | dac_monotonic |
| dac_replica_width.patch | the exponent replica's current source has six fingers instead of the core cell's eight | dac_unit_current |
| kick_full_scale.patch | the sequencer kicks at full scale after a failed trial instead of at the lowest code cleared so far | logic_bench |
| unit_switch_line.patch | one unit cell of the group of 8 is wired to the line of the group of 4 in layout/core.py | lvs of lacoil_core |

The replica fault moves a figure of the model. Every tail unit then carries about 8/6 of its design current, and the
DAC stays monotonic. In run H's fault check the fitted unit current was 6.34 to 6.61 uA, so dac_unit_current
missed at every corner. In `signoff sim signoff/lacoil.toml model --corner CORNER` on a copy with the patch
applied (`patch -p1`), outside CI, the fit's regulated code fell from 31 to 24 at tt, and model_fit was still
met (2.09 %, 1.84 % and 2.49 %), because the model is fitted to the faulty DAC. The sequencer fault failed
42 of the bench's checks in run H, and the DAC select fault gave a smallest step of -74 %.

### Open rows

signoff/pending lists what is not met, and CI prints it. regulated_loop_gain misses after three recorded
attempts (design failure notes, "Regulated loop gain with finger groups" and "Regulated loop gain with
exponent and M3 groups"). The drawn core's phase-noise row stands open with a reason that starts with "tool:".
The phase noise is an estimate from .noise with the loop opened at the gate, the core device's drain noise
scaled to its large-signal gm (divided by the regulated loop gain). Flicker upconversion is not counted.
pushing_stretch is printed as not measured, because the push deck sets VDDA to 1.6 and 2.0 V itself and never
uses the corner's supply.

### Tail headroom

The extracted core's devices cannot be probed, so the wake-up deck prints src_min_v, the lowest SRC, and the
compliance bench gives the SRC at which the full-scale tail falls 1 % (row tail_compliance). The margin below
is the difference, taken at full-scale compliance although the regulated tail is smaller, so it understates
the true margin. Figures are from run H.

| Corner | Compliance | Q 10 | Q 20 | Q 40 |
|---|---|---|---|---|
| tt | 0.250 V | 0.310 V, margin 60 mV | 0.436 V, margin 186 mV | 0.505 V, margin 255 mV |
| ss_cold | 0.214 V | 0.334 V, margin 120 mV | | 0.505 V, margin 291 mV |
| ff_hot | 0.302 V | 0.312 V, margin 11 mV | | 0.552 V, margin 250 mV |

The least margin is 11 mV at ff_hot, Q 10, where the regulated code 51 carries 61 % of the full-scale
current. While the deck still probed the schematic core (CI run of commit 3c82bdc), the always-on unit's
own V_DS less V_DSAT at the trough was 49 mV at ss_cold, Q 10 and -25 mV at ff_hot, Q 10, where the tail left
saturation for part of each cycle. In run H the wake-up at ff_hot, Q 10 ended at 0.450 V with a count ratio
of 1.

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

## Drawn core

![lacoil_core as drawn](doc/core_layout.png)

layout/core.py draws lacoil_core with klayout.db into build/layout/lacoil_core.gds. The core device's eight
fingers sit in one p-well on SRC inside a deep n-well on VDDA, with the gate contacted at both ends and the
gate resistor above. C1 and C2 are 345 MIM units of 30 x 30 um in 15 columns of 23, ordered BABBABABABABBAB
so that both share a centroid. The 31 active tail unit cells and one dummy at the centre form a 4 x 8 array
in a point-symmetric pattern, and a ring of 28 dummies surrounds it, 60 cells in 6 rows of 10.

The dummy cells have every terminal on VSS, in the layout and in the schematic (lacoil_core_dummy), so that
no node of theirs floats in simulation. layout/extract.py extracts the cell in Magic, capacitance only, merges
parallel fingers of equal size into one device with m, and drops the transistors whose four terminals are one
net, which are the dummies'. The simulated core then holds 94 transistors, 345 MIM units and the gate resistor.
signoff matches the drawn cell against the schematic (527 devices and 11 ports in run H) and simulates the
extracted netlist in every bench of both configurations. The cell measures 522 x 891 um (464,893 um2, from
run H). Its wiring adds 12.7 pF, the largest part 3.4 pF from SRC to TREF, under 1 % of C2.

signoff/lacoil_core.toml holds the drawn core's one row, the phase-noise estimate with the extracted core,
and the planted layout fault (one cell of the group of 8 wired to M2's line), which lvs catches. signoff
judges a row on the schematic whenever its bench holds an undrawn cell, and the phase-noise bench needs
the undrawn DAC, bias and clamp, so that row stands in signoff/pending with a reason that starts with
"tool:". The same runs with the extracted core are printed as the row's schematic item.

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
| `make layout` | draws the core cell and extracts it (needs PYTHON_EXE with the klayout module, and Magic) |
| `make model` | compiles the Verilog-A model of tank, core and chip capacitance into build/model/lacoil.osdi (doc/model.md) |
| `make flow` | takes the sequencer through the OpenROAD flow in build/flow; prints violations, setup_slack_ns and hold_slack_ns |
| `make model-sweeps` | fits the model at tt, ss_cold and ff_hot, sweeps it over Q and code, and writes doc/model_sweeps.md, outside CI |
| `make envelope` | writes tb/envelope.svh from the model sweeps' fits and trips |
| `make plots` | draws the datasheet's plots and writes doc/plots.md, in a venv under build/ that holds matplotlib, outside CI |
| `make test` | runs the Python tests, then `signoff run` on the configurations in signoff/ side by side, each line prefixed with its configuration's name |

CI (`.ci/run`) installs what it uses, builds from source, runs `make test` and prints signoff/pending.
`make crossings` runs the blocks' shortest benches at the crossings outside CI (doc/crossings.md).

Run H, the CI run of commit 7d30041 in a fresh clone with an empty HOME, ended SIGNOFF OPEN on both
configurations with every failure on the pending list. It took 26.2 minutes on 8 cores and 132 CPU minutes
(`/usr/bin/time` around `.ci/run`, builds, layout, Python tests, both sign-offs and the four planted faults
included), inside the 30 minutes and the 200 CPU minutes of the budget. Run I took 27.0 minutes and 137 CPU
minutes, and run J 29.8 minutes and 142 CPU minutes, so the wall time varies by about 4 minutes between runs
and run J had less than a minute to spare. On 2 cores the same work would take at least 66 to 71 minutes. The
whole-circuit decks set the wall time: the seven wake-ups start first and rewake starts about 12 minutes in,
after the benches of the specification's rows.

| Deck | Aim on one core | CPU minutes a run on one core | Wall minutes a run in run H |
|---|---|---|---|
| wake | 10 | 7.7 | 8.8 to 10.0 |
| rewake | 12 | 9.6 | 10.2 |
| push, one temperature | 2 | 1.03 | 1.0 to 1.4 |
| pnoise, one Q | 2 | 1.37 | 1.2 to 1.5 |
| search, one sample | 2 | 0.91 | 0.8 to 1.7 |
| model, seqtb and flow | 15 together | 0.79, 0.09 and 1.9 | 0.6 to 0.7, 0.1 and 1.5 |
| compliance | 1 | 0.66 | 0.3 to 0.9 |
| pd (ff_hot) | 1 | 0.63 | 0.5 |
| dac, one sample | 1 | 0.27 | 0.1 to 0.6 |
| start, one Q | 1 | 0.33 | 0.2 to 0.3 |
| det | 1 | 0.25 | 0.2 to 0.3 |
| sqloop, sqstart, trefloop, trefstart | 1 | under 0.05 each | under 0.1 each |

The CPU minutes are user and system time of `signoff sim signoff/lacoil.toml BENCH --corner tt -j 1` (pd at
ff_hot, wake at Q 20 without samples), divided by the bench's runs, with the sources of run H on this machine, and
include signoff's own work. wake and rewake ran side by side with nothing else running. The other benches ran
side by side with one thread each, at most 8 on 8 cores. The wake and rewake runs printed the same figures as
run H. The flow's CPU minutes are its own count in run H. The wall minutes come from run H's run folders'
file times, with up to 8 runs sharing 8 cores. The aims are those of the plan's CI budget (lacoil
architecture, "Budgets"), which gives the model, the sequencer bench and the flow 15 CPU minutes together.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one block a file, the top level lacoil.spice, the sequencer's simulation view |
| rtl/, mk/ | the sequencer and its Icarus build |
| flow/ | the sequencer's OpenROAD flow script, its configuration, constraints and final checks |
| tb/ | the sequencer's testbench, the oscillator's envelope, its parameters and their generator, the bench's runner |
| benches/ | ngspice decks, their post scripts, the phase-noise and model command benches and the model sweeps |
| lacoil/ | Python measurement code: phase noise, noise tables, waveforms, wake-up figures, the model fit and sweeps, datasheet figures |
| model/ | the Verilog-A model, compiled by `make model` |
| signoff/ | lacoil.toml, the locked lacoil.limits.toml, pending |
| crossings/ | the crossings' configuration, run by `make crossings` outside CI |
| layout/ | the core cell's drawing, its extraction and its picture, run by `make layout` and `make layout-plot` |
| tests/ | pytest, tests/cases/, tests/faults/ |
| doc/ | design review table, design failure notes, crossings, the oscillator model and its sweeps, the plots and their generator, the core cell's picture |
