# Design failures

Each failure met while designing lacoil, with its cause and fix.

## Kit diode models break current accuracy
The core first carried the kit's p-well to deep n-well diode (and the deep n-well to substrate diode) in its
netlist. With the diodes reverse biased and carrying picoamperes, the current into SRC came out 6 uA wrong
and moved with unrelated changes. The kit's diode models give a series resistance of 900e-12 divided by the
area, picoohms, so the solver's last digit on the internal node becomes microamperes. The diodes were taken
out of the core netlist. The junction's forward bias is reported from node voltages instead (pwell_forward_v).

## Sub-bin capacitor length
A 40 um long MOS capacitor in the TREF filter stopped every bias bench with "could not find a valid
modelname". The kit's nfet_01v8 has no bin beyond L = 20 um. The capacitor is now 120 um wide at L = 20 um.

## Phase noise dominated by the TREF reference
The first whole estimate gave -113 dBc/Hz at Q 20. The tank-referred shares of the bias line and TREF were
24 dB above the tank's own loss. The noise came from the TREF replica's stack and the bleed's gate line,
which reached TREF at the tank frequency through the buffer. A 25 kOhm and 20 pF filter now sits between the
replica and the buffer's input, and a 50 kOhm and 10 pF filter on the bleed's gate. The estimate is now
-133 dBc/Hz with both shares below -5 dB. The filters slowed TREF's start-up from 4.7 to 8.4 us at tt (9.1 us
at ss_cold) against the 10 us limit; a 50 kOhm replica filter had taken it past 10 us.

## Flop divides on the wrong edges in simulation
In the whole circuit the counter flop toggled on some falling edges of SQ and glitched on others, so the
frequency ratio read 2.41 instead of 1. SQ itself was clean. With an ideal clock the same flop divided
correctly, and with a 0.5 ns maximum step it divided correctly from SQ too. ngspice's default charge tolerance
(1e-14 C) is larger than the charge on the flop's internal nodes, so the step size ignored their transitions.
The whole-circuit benches set chgtol to 1e-16 C, which costs about 1.5 times the run time.

## Transient noise source set the time step
The sensor's noise source first drew a new sample every 1 ns, which set a breakpoint every nanosecond. A
15 us slice of the wake-up took 237 s with it and 36 s without it. The samples are now 20 ns apart, which
still covers the tank with a 25 MHz noise bandwidth.

## Tail DAC steps and range
With the diode in the netlist the first DAC transfer showed 74 uA at code 0 instead of 80 uA and a
largest step of 6.75 %. The cause was the diode error above, not the DAC. Without it the range is 15.49 and
the largest step 6.25 % at every corner.

## Detector recovery after DRST
With the DRST pulse ending one cycle before the first counted evaluation, the comparator was read 1 us less
the clock-to-output and buffer delays after the release, which is short of the detector's 1 us recovery.
The pulse now sits in settle cycle 7 of 10, so the first counted evaluation comes 2 us after the release.

## Detector recovery at ff, 125 C
With 2/1 follower units in moderate inversion and 12 MOS hold capacitors, PK took 1.05 us to come within
5 mV after DRST at ff_hot. The units are now 4/0.5, deeper in weak inversion, with 10 hold capacitors each,
which gives 0.75 us. The droop rose from 26 to 31 mV, because droop times recovery is fixed by kT/q and the
crest spacing.

## Comparator hysteresis from the SR latch load
The first StrongARM drove a NAND SR latch straight from its output nodes. The latch's input capacitance
depended on the stored state, and +/-2 mV inputs at 0.45 V common mode resolved to the previous verdict.
Identical inverters now isolate the outputs.

## Comparator offset at 1.3 V common mode
A strong tail pulled both outputs down faster than the cross-coupled pair could regenerate, and the latch
halves had unequal loads. The systematic offset was about 20 mV. The tail is now a weak 0.5/2 device and
both latch halves are NOR3, which leaves less than 0.2 mV.

## Leakage of short PMOS at ff, 125 C
A pfet_01v8 at L 0.15 leaks about 0.2 uA per um at 2.0 V and 125 C. The bias block first drew 4.0 uA and
the comparator 1.4 uA with EN low. Every PMOS that is off with VDDA across it in power-down now has L 0.25 or
more, and the block currents in power-down are 0.15 uA and 2 nA.

## Mirror ratio at the process corners
IB_DAC came out 4.8 % high at ff_hot. The kit shifts each instance's corner threshold by a term in its total
width, so branches of different finger counts do not match at ff or ss, and the lvt cascode left its mirror
device in triode. Every branch is now built from identical 2 uA units, with a long mirror device and a wide
cascode.

## TREF rose under the core's AC current
With a high-gain OTA, the 23 mV ripple on TREF drove the pass device's gate over 0.8 V peak to peak, and the
pass device rectified it, so TREF rose 13 to 17 mV. The OTA's gain is now held near 10 and its output pole
near 0.5 MHz, which leaves 0.6 mV of shift.

## Squarer duty at ff, 125 C
A standard buffer inverter after the self-biased stage set a 44 % duty at ff, 2.0 V, because its threshold
sat below the self-bias point. The buffer is now a scaled copy of the self-biased inverter followed by a
plain inverter.

## Squarer positive feedback through a shared header
One header for the self-biased inverter and the buffer closed a positive loop through its resistance. Each
stage now has its own header.

## Trough clamp too weak at ff, 125 C
The first trough clamp was 100 um wide (20 fingers of 5 um, 20 uA at onset). At ff, 125 C, Q 40 and code 63
it carried 2.3 mA at the trough and let TANK fall to 14 mV, which left 1.986 V across the core's gate oxide
at VDDA 2.0 V. The onset there is 0.28 V, so the device needed 0.27 V of extra gate drive. The clamp is now
200 um wide with the replica kept at two fingers, so the onset current is 40 uA. The START trough is now 58 mV
at ff_hot, and the clamp still takes only 0.05 uA at the regulated trough of Q 40 at that corner.

## Gate stress read the power-down rest
Measured from the enable edge, the START bench's gate stress came out at 2.00003 V at ff_hot whatever the
clamp's size. Until TREF rises, TANK rests at VSS, so VDDA - TANK is the supply itself. At the enable edge the
channel charge of TREF's discharge switch pulls TREF and TANK 33 uV below VSS, and the bench's noise source
moves them by microvolts either way. The stress window now opens once TREF passes 50 mV. tank_min_v is still
taken from the enable edge, so an excursion there is printed.

## TREF start-up at ff, 125 C with high resistors
At the crossing of the fast corner, 125 C and 2.0 V with the resistors and capacitors at their high end, TREF
took 10.05 us to come within 10 mV, against the 10 us limit. TREF follows the replica node TR, which settles
through the replica's own resistance and the 25 kOhm filter into 20 pF. The filter capacitor is now 13 pF,
which gives 7.0 us at the worst crossing and 5.9 to 7.4 us at the signed-off corners. The phase-noise
estimate at tt, Q 20 did not move (-133.21 dBc/Hz, TREF's share -15.4 dB).

## Regulated loop gain with finger groups
One fixed 24 um core device regulates at loop gains from 1.25 (ff_hot, Q 10) to 3.19 (ss_cold, Q 40), against
the project's window of 1.3 to 2.0. Two attempts split the device into finger groups that the exponent enables,
with drain switches of pfet_01v8 to VDDA and the group decoder in lacoil_dac. Both were simulated with the pnoise
bench at Q 10, 20 and 40 at the three corners (schematic).

| Attempt | Groups | Loop gain, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1 | 1/8, 1/8, 1/4, 1/2 of 24 um | 1.46, 1.79, 1.85 | 1.63, 1.94, 2.05 | 1.24, 1.49, 1.57 |
| 2 | 1.5, 3, 4.5 and 24 um, so 1.5, 4.5, 9 or 33 um are on | 1.56, 1.59, 1.64 | 1.73, 1.68, 1.75 | 1.36, 1.40, 1.45 |

The corners spread the loop gain by about 1.31 at each Q, and the 1/(1 + r^2) term puts Q 10 about 1.26 below
Q 40, so attempt 1 missed at both ends. Attempt 2 runs the low exponents denser and meets the window, but the
width step at each exponent boundary moves gm far more than the 3.2 % current step. At tt the amplitude goes from
0.436 V at code 47 to 0.648 V at code 48 at Q 13, so the search settles above the 0.60 V limit between the Q
values that the amplitude rows test. Attempt 1 has the same kind of step (+65 % across the boundary at tt, Q 10).
Neither was adopted, because the amplitude window over the whole Q range matters more than the loop gain's
window. The fixed device stays, and the row stays open. The third attempt is the half-width groups switched by
the top mantissa bit, which cut the density step at a boundary to about 1.2:1.

## MIM top plates read as wiring capacitance
The first drawing covered each 30 x 30 um MIM unit with met4 to contact its top plate. Magic extracted 11.6 pF
between TANK and SRC and 17.4 pF between SRC and TREF besides the devices, about 4.6 % on each divider
capacitor. Magic counts met4 over the bottom plate as plate-to-plate overlap (84 aF/um^2), although the top plate
lies between them and shields it. Each unit is now contacted through a centred met4 strip 4 um wide, which
leaves 2.1 and 3.4 pF, under 1 % of C1 and C2.

## Cascodes of the top row too far from a tap
Each unit cell carries its substrate tap along its bottom edge, so the cascodes of the top row lay 15.2 um from
the nearest tap against Magic's 15 um latch-up rule (LU.2). A tap stripe now runs above the top row as well.

## Single-finger unit cells moved the tail current
An attempt to shorten the extracted netlist drew each unit device as one finger (8, 32 and 16 um wide) instead of
2, 8 and 4 fingers of 4 um. The phase-noise bench then regulated at code 27 instead of 30 at tt, Q 20, because the
unit current rose about 11 %. The kit bins a device by its finger width, and the exponent replica in lacoil_dac is
built from 4 um fingers, so the mirror no longer matched. The unit cells keep the schematic's 4 um fingers. Magic
extracts every finger as a device of its own, so the core had 568 transistors in the extracted netlist against
121 in the schematic, and the phase-noise bench took 7 to 8 minutes a corner instead of 1.7. The section below
gives the fix in "Wake-up deck past its time-out with the extracted core".

## Regulated loop gain with exponent and M3 groups
The third attempt split the core device into six groups of 1.25 x 0.15 um fingers, each with its own pfet_01v8
drain switch to VDDA. Counting a segment as 2E + M3, the enabled width stepped up at the start of segments 2 to 6,
that is at codes 16, 24, 32, 40 and 48. Group 0 (3.75 um) was always on, group 1 (1.25 um) was on for E >= 1,
group 2 (2.5 um) for E >= 2 or E = 1 with M3, group 3 (2.5 um) for E >= 2, group 4 (8.75 um) for E = 3 or E = 2
with M3, and group 5 (15 um) for E = 3. The enabled width was therefore 3.75, 5, 7.5, 10, 18.75 or 33.75 um. The
decoder in lacoil_dac gated every enable with ENA, so all groups were off in power-down.

The widths come from the loop gain against the current density at the regulated code in the two earlier
attempts (18 pnoise points at three corners) and one check run at tt, Q 20 with a single 12 um device (code 33,
loop gain 1.81). At fixed Q the loop gain fell as the density to the power 0.16 to 0.25 at Q 10 and 0.2 to 0.45
at Q 20 and 40. Q 10 at ff_hot needs 27 uA/um or less for a loop gain of 1.3, and Q 20 and Q 40 at ss_cold need
about 28 uA/um or more to stay under 2.0. Q 10, 20 and 40 regulate near codes 48, 32 and 16, so the widths
around those codes set the loop gain, and the steps between them were kept at 1.33 to 1.9. The pnoise bench
then gave the figures below (schematic).

| Corner | Q | Code | Loop gain | r | amp_step_pct | Width step | amp_step_boundary_pct | pn10k_dbc |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 49 | 1.573 | 0.564 | 6.5 | 47 to 48 | 16.9 | -131.33 |
| tt | 20 | 33 | 1.641 | 0.229 | 6.7 | 31 to 32 | 13.7 | -132.95 |
| tt | 40 | 17 | 1.722 | 0.116 | 6.6 | 15 to 16 | 14.1 | -135.86 |
| ss_cold | 10 | 48 | 1.729 | 0.551 | 6.8 | 47 to 48 | 15.0 | -132.37 |
| ss_cold | 20 | 33 | 1.763 | 0.223 | 6.4 | 31 to 32 | 12.1 | -134.17 |
| ss_cold | 40 | 17 | 1.839 | 0.112 | 6.4 | 15 to 16 | 12.3 | -136.98 |
| ff_hot | 10 | 50 | 1.369 | 0.539 | 6.6 | 47 to 48 | 29.9 | -129.74 |
| ff_hot | 20 | 34 | 1.452 | 0.226 | 7.1 | 31 to 32 | 25.7 | -131.63 |
| ff_hot | 40 | 18 | 1.501 | 0.112 | 7.4 | 15 to 16 | 34.8 | -134.45 |

The loop gain lies in 1.37 to 1.84 against the window of 1.3 to 2.0. The amplitude rises by a nearly constant
31 to 37 mV a code within a segment, and a width step adds about 20 to 65 mV more. The largest relative steps at ff_hot
are taken from amplitudes of 0.30 to 0.32 V, far below the trip, where the curve is steepest. Near the trip the
largest step measured by the search bench is 0.426 to 0.552 V across codes 39 to 40 (ff_hot, Q 16). With the code
under that step just below the 0.44 V trip, the lowest code read clear would give about 0.57 V.

The search bench (schematic) gave the final amplitudes below. It stopped at three points, marked "no figure",
because a trial's envelope had not settled to 2 mV after the bench's longest wait of 8 us.

| Q | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10 | 0.483 V (code 49) | 0.470 V (code 48) | 0.439 V (code 49) |
| 13 | 0.458 V (code 41) | 0.469 V (code 41) | 0.441 V (code 42) |
| 16 | 0.458 V (code 38) | 0.450 V (code 37) | 0.552 V (code 40) |
| 20 | 0.474 V (code 33) | 0.485 V (code 33) | 0.470 V (code 34) |
| 28 | no figure | 0.485 V (code 24) | 0.467 V (code 25) |
| 40 | no figure | 0.491 V (code 17) | no figure |

The envelope relaxes with a time constant of about Rp C / (LG - 1), so a loop gain near 1.5 at Q 28 to 40 gives
several microseconds, two to three times that of the fixed device. At tt, Q 28 code 23 drifted from 0.4021 to 0.3994 V
over 11 us. A run of the same bench with a fourth wait of 16 us, outside the sign-off, ended at code 24 with
0.481 V at tt, Q 28. At tt, Q 40 and ff_hot, Q 40 it stopped again on envelopes that moved by about 1 mV between
waits (0.548, 0.548 and 0.547 V at code 19, 0.475, 0.472 and 0.472 V at code 18), because its projection does not
accept a step that fails to shrink. The pnoise bench's 40 us runs give 0.436 and 0.473 V at codes 17 and 18 at
ff_hot and 0.397 and 0.453 V at codes 15 and 16 at tt. The fixed device completes the search at tt, Q 40 (code 12,
0.460 V), with four of its six trials needing the 8 us wait.

The START bench at Q 40 kept the clamp rows (gate stress 1.747 V at tt and 1.949 V at ff_hot, p-well forward
voltage -0.380 and -0.650 V). The dac bench gave a smallest step of 3.18 % at tt and 3.21 % at ss_cold, a largest
step of 6.25 % and a range of 15.49 at both. It took 7.4 minutes at tt against 0.8 at ss_cold, because with the
core held off an off group's drain lies between two off devices and every code step falls back to gmin stepping.

The whole-circuit wake bench (schematic) decided the attempt.

| Corner | Q | wake_us | amp_v | Code | count_ratio | iact_ma |
|---|---|---|---|---|---|---|
| tt | 20 | 113.5 | 0.441 | 32 | 1 | 0.453 |
| tt | 40 | 119.5 | 0.389 | 15 | 1 | 0.281 |
| ff_hot | 40 | 113.5 | 0.428 | 17 | 1 | 0.312 |

At tt, Q 40 the amplitude row is missed. The first trial after START clears at code 31 and leaves the tank near
0.89 V. The next trial at code 15, whose steady amplitude is 0.397 V, still sees 0.456 V at its decision 13 us
later and reads clear. Every lower code then fails, the kicks at code 15 cannot lift the collapsed envelope, and
READY rises at 0.389 V. At ff_hot, Q 40 code 17 (0.436 V steady, below the trip) reads clear in the same way and
the search ends at 0.428 V. The envelope's decay time grows as 1 / (LG - 1), so the fixed device with its loop gain
of 2.7 at Q 40 clears the same excess within one trial, while a loop gain of 1.5 to 1.7 needs two to three times
as long. The loop-gain window and the sequencer's 13 us trial therefore conflict at Q 40. Holding the loop gain
in the window needs a longer settle at high Q or a trial that starts from a quenched tank, which the 150 us
wake-up budget and the sequencer's timing have to absorb. The attempt was not adopted. The fixed device stays, and
the row stays open.

## Wake-up deck past its time-out with the extracted core
With the extracted core in place of the schematic, the whole-circuit wake-up at tt, Q 20 ran past the deck's
40-minute limit under load and took 38.6 minutes on one core alone, against 11.4 with the schematic. The cause is
the finger count above: Magic wrote every 4 um finger as a transistor of its own. Its figures moved little:
wake-up 122.5 us, amplitude 0.466 V at code 30, count ratio 1, against 119.5 us, 0.451 V and code 29 with the
schematic.

The project now extracts the core itself (layout/extract.py, run by `make layout`). Magic extracts capacitance
only, as before, and merges parallel fingers of equal size into one device with m, which leaves 121 transistors as in the schematic.
signoff matches this netlist against the schematic and simulates it in every bench. With it the same wake-up gave
the same figures (122.5 us, 0.4663 V, code 30, 3.3521 MHz, count ratio 1) in 14.0 minutes on one core, and the
phase-noise bench at tt, Q 20 gave -133.47 dBc/Hz at code 31 in 2.2 minutes, as with the unmerged netlist.

## Counter slip at ff_hot, Q 40 with the extracted core
In the first CI run with the extracted core, the wake-up at ff_hot, Q 40 gave a count ratio of 1.0667. In the
final 5 us one FOUT period lasted 293.7 ns, one tank cycle, against 587.5 ns for the others, so the flop toggled
twice on one tank cycle or missed a division. The five other corner and Q pairs gave 1, and the schematic had
given 1 at every corner.

A rerun of the same deck with SQ recorded (`signoff sim signoff/lacoil.toml wake --corner ff_hot --at q=40
--samples 0`, extracted core) repeated the slip and located it. The squarer gave one clean rising edge for every
tank cycle, 40 edges in the last 6 us, and the wake post script now prints that count as sq_ratio, which was 1.
FOUT fell from 1.95 V to 0.04 V within one time step of 0.46 ns at 126.6977 us, 2.3 ns before SQ began to
rise, while SQ sat at 0 V and the flop's reset input at VDDD. It then rang around 0 V for four steps, the
trapezoidal rule's signature, and rose again on the next SQ edge. A static flop with its clock and reset at rest
cannot change state, so the slip is the simulator's. "signoff, ngspice and kit notes" (section ngspice)
describes the same extra toggles on the kit flop under looser tolerances. The deck already runs at trtol 1,
which XSPICE sets, and chgtol 1e-16. No tighter setting was tried, because each would slow every run of the
whole circuit.

In run F, the CI run of commit 354c062 (KLU, and the ring of dummies drawn), the same deck gave a count ratio
of 1 at ff_hot, Q 40, and every other corner and Q pair gave 1 as well, so the function row is met there. The
slip depends on the exact sequence of time steps, which both changes moved. Its cause, the kit flop's nodes
without capacitance under the trapezoidal rule, is still there.

## Dummy cells slowed every whole-circuit run
The ring of 28 dummy unit cells raised the core's transistors from 97 to 181. Each dummy had its gates, its
output and its substrate on VSS, but the nodes between its switch, source and cascode floated. In run F the
wake-up decks took 16.8 to 18.4 minutes with 8 runs sharing 8 cores, against 12.6 to 14.4 in run D before the
ring, and CI spent 254 CPU minutes against its 200.

A 30 us slice of the wake-up at tt, Q 20 (EN, START and the first trial) showed where the time goes. It took
43,351 time points and 134,849 iterations, and loading the devices took 69 % of the run. Half the accepted points
lie within 10 ns of an edge of SQ, about 95 points an edge, and the counter flop adds about 30 of them to each
rising edge. The edges of CLK, where the comparator regenerates, take another 16 %. The same slice with the 87
dummy transistors left out took the same number of points and iterations in 125 s against 166 s, so the
dummies cost a quarter of the run.

Each dummy now ties its inner nodes to VSS in the layout and the schematic, so that every terminal of its
devices is on VSS. The lvs check drops such shorted devices on both sides, and layout/extract.py leaves them
out of the simulated netlist, where they carry no current and no charge. The wake-up at tt, Q 20 gave the
same figures as in run F (122.5 us, 0.4662 V, code 30, 3.352 MHz, count ratio 1) in 12.5 minutes on one core
(`signoff sim signoff/lacoil.toml wake --corner tt --at q=20 --samples 0`). Magic's wiring capacitance fell
from 13.3 to 12.7 pF, because the dummies' inner nodes are now VSS.

## Simulator settings for the wake-up deck
The wake-up deck is still over its 10 minutes on one core. Two settings were tried on the same 30 us slice,
beside the ones that "signoff, ngspice and kit notes" (section ngspice) records. Device bypass
(`.options bypass=1`) ran at least 1.9 times slower: it had reached 21.6 us after 293 s and was stopped. The
counter flop with the capacitance of its own layout (the kit cell extracted by `signoff extract`) took 43,202
time points and 132,280 iterations, the same as the kit's netlist. Neither was adopted. The steps at SQ's and
CLK's edges come from the circuit's fast nodes under trtol 1 and chgtol 1e-16, which the counter flop needs.

## DAC sweep with a fixed gmin ladder
A fixed two-stage gmin ladder (gminsteps=2) halved the DAC bench's time at nominal, but under mismatch it
failed at some points of 12 of the 30 samples. ngspice then fell back to a transient operating point and
returned tail currents that gave steps of -58 to -2384 %. The DAC bench is back on the default dynamic stepping.
The compliance sweep, now a bench of its own at the three corners without mismatch, keeps the ladder, which
gave the same compliance as the default stepping at tt and ff_hot.

## Search bench stopped on flat envelopes
With the exponent and M3 groups (above), the search bench stopped at tt, Q 40 and ff_hot, Q 40 on envelopes
whose group means moved by about 1 mV without a trend. The projection took any pair of steps that did not
shrink as a growing envelope, and the longest wait of 8 us was short for a loop gain near 1.5 at Q 28 to 40.
The bench now counts two steps within 1 mV as flat whatever their ratio, and retries an unsettled trial once
more with a wait of 16 us. The unit tests hold a made-up flat envelope with steps of 0.5 and 0.6 mV, which the
old test projected to infinity. The groups were not adopted, so the stopped cases were not rerun. With the fixed
device, `signoff sim signoff/lacoil.toml search --corner tt` (5 samples, extracted core) took the same trials
as before the change in four samples. In the fifth, code 29 read not clear on a comparator decision of one
sample in three, and the search ended at code 30. The amplitudes were 0.440 to 0.462 V, against 0.440 to
0.457 V before the change on the same netlist.

## Flow bench under a parallel make
In the first CI run with the flow bench, synthesis stopped on a garbled mem.json, and the flow log held every
Yosys line twice. `make test` runs the two configurations with `make -j`, and the flow script's make inherited
the job server through MAKEFLAGS. The stock flow's synthesis rule names 1_2_yosys.v and 1_2_yosys.sdc as two
targets of one recipe without grouping them, so the inner make ran that recipe twice at once in one folder.
With MAKEFLAGS=-j2 set by hand, the old script failed in the same way. flow/run.py now removes MAKEFLAGS, MFLAGS
and MAKELEVEL from the flow's environment, and the same test closed with the figures of a plain run.

## Extracted netlist in Magic's order
Two CI runs of the same sources gave push_ppm of 9.28 and 9.63 at ff_hot, 125 C and 7.66 and 6.57 at -40 C,
with the amplitude equal within 10 uV. Magic had written the same parasitic capacitors of the same GDS in a
different order in each run, and ngspice's result moves with the order of the netlist's lines. layout/extract.py
now sorts the extracted elements, writes each capacitor's two nets in name order and renumbers the elements, so
that one GDS always gives one netlist. tests/test_extract.py feeds shuffled copies of a small extraction and
gets the same text, and extracts one drawn core twice and compares the files byte for byte.

## Merged fingers drew one finger's mismatch
The extraction merged parallel fingers into one device written "w=4 m=8". The kit's mismatch scales as
1/sqrt(l w mult), and neither m nor nf enters it, so each merged device drew the mismatch of one 4 um finger for
all eight, 2.8 times the unit current source's sigma, and the DAC's and the search's mismatch samples on the
drawn core were pessimistic. The extraction now writes mult=N beside m=N, as the schematics do.

## Pushing deck without its time step
The push deck bounded the time step with a 1 ns pulse source, which adds no time points in ngspice 45: a 20 us
deck gave 5018 points with it and 5008 without. The deck therefore ran at tran's 4 ns maximum step, not at the
0.5 ns that its comment claimed. The deck now sets tran's maximum step to 1 ns, and the written waveform shows
no step above 1 ns inside the frequency windows. In the stepped form of the deck at tt, 27 C the bench gave
4.22, 4.02 and 3.93 ppm at 2, 1 and 0.5 ns, and in the two-run form below 6.45 and 6.35 ppm at 1 and 0.5 ns, so
halving 1 ns moves the figure by about 0.1 ppm.

## Pushing read the bias filter's recovery
With the reference filter on the mirror's gate lines, the first CI run with it gave push_ppm of 27.5 at
ss_cold, -40 C, against 2.6 on the same deck without the filter. The deck stepped VDDA from 1.6 to 2.0 V and took
the second frequency window 9 us later, while the filtered gate lines recover over about a hundred microseconds,
so the figure held the bias's step response rather than the pushing at a settled supply. The deck now runs the
tank twice, at 1.6 V and at 2.0 V, each from its own operating point, with the same kick, window and maximum step.
At ss_cold, -40 C it then gave 0.81 ppm, and at tt, 27 C 6.45 ppm.

## Phase-noise bench on the schematic core
`signoff sim signoff/lacoil_core.toml pnoise --schematic` stopped with "XUD_0 (lacoil_core_dummy) belongs to no
noise source", because the bench sorted the core's elements by their connections and knew only the extracted
netlist, from which the dummies are dropped. The schematic's dummy cells, with every terminal on VSS and no
noise, now count with the tail that they surround. At tt, Q 20 the schematic core gave -133.17 dBc/Hz.

## Tail margin at the SRC trough
The phase-noise bench, which now takes the lowest SRC of its steady transient and the tail's compliance at the
same code, measured a margin of -4.7 mV at ff_hot, Q 10 (code 52, lowest SRC 0.297 V, compliance 0.302 V) and
47.5 mV at tt, Q 10, on the schematic blocks with the extracted core. At ff_hot the trough went below the
point at which the tail falls 1 %. The TREF replica's allowance was 10 uA from the mirror into res_high_po, so
it fell with the resistor at ff_hot (0.269 V against 0.286 V at tt) and rose at ss_cold (0.302 V), where the
TREF buffer had only 0.355 V of headroom left.

## TREF replica fed from a density difference
The first V/R feed set the replica's current by the V_GS difference of two nfet_01v8 at 20:1 current density
over res_high_po. That voltage rises with temperature as the mobility falls (0.272 V at tt, 0.309 V at ff_hot,
0.242 V at ss_cold), and the whole replica string carries the current, including the starved headroom cell,
whose drain climbs steeply as its current nears the cell's own. In an operating-point run of the TREF loop
deck's circuit, TREF rose 171 mV at ff_hot and fell 89 mV at ss_cold, which would have left about 20 mV of
margin at ss_cold, Q 10. The follower is now an nfet_01v8_lvt under a dense nfet_01v8 diode, so the voltage is
mostly their threshold difference (0.177 V at tt, 0.167 V at ss_cold, 0.188 V at ff_hot) and the current
follows the resistor alone. The trefloop bench then gave TREF 27 mV higher at tt, 41 mV lower at ss_cold and
135 mV higher at ff_hot than before, and the phase-noise bench a margin of at least 71 mV.

## New bias devices and the noise sum
The phase-noise bench sums the bias block's devices by instance name and fails on a device that no source
claims. The new replica current source is therefore a subcircuit instance that keeps the name XMR1, so its
devices count as TREF noise without a change to the bench's lists.

## Power-down left TANK and SRC below VSS
With nothing but the discharge switch on TREF, the pdentry bench found the tank still ringing when C_T was
empty. With EN falling in START at Q 40, TANK fell to -0.575 V at tt, -0.620 V at ss_cold and -0.449 V at
ff_hot, and the core's gate-drain voltage reached 2.38, 2.22 and 2.45 V. With EN falling at the settled
code 49 at Q 10, SRC fell to -0.38 V at tt and -0.48 V at ss_cold, and at the end of 20 us of power-down it
was still at -0.29 and -0.39 V, held by the tail's drain junctions. At ff_hot, Q 40 SRC ended at +0.078 V,
above the 50 mV allowed. lacoil_clamp now releases TANK and SRC to TREF on ENA_B. TANK and SRC then stay
within 11 uV below VSS at every corner and Q, end within 0.3 mV of it, and the gate stress is 1.58 to
1.98 V.

## Release switch sizes and the crest on TANK
A core-oxide TANK release switch of 1 um (and one of 0.42 um) at L 0.15 let TANK reach -0.19 V (and
-0.44 V) at ss_cold, Q 40, where VDDA - TREF is only 0.35 V and the switch turns on late in the discharge.
2.5 um and 5 um kept TANK within 5 uV of VSS. The switch's gate sits at VSS in operation, though, and the
start bench puts TANK's crest at 2.63 V at ss_cold, Q 40 (2.42 V at tt), so the core-oxide device would carry
more than 2 V from gate to drain through every START. The TANK switch is now a 5 V NMOS
(nfet_g5v0d10v5, L 0.5). One 5 um finger of it let TANK reach -0.096 V at ss_cold, Q 40, and four fingers
keep it within 4 uV of VSS. The SRC switch stays a core-oxide finger of 5 um, since SRC's crest stays near
1.4 V (1.41 V at ss_cold, Q 40).

## Power-down stress window closed on TREF alone
The pdentry bench first ended its stress window when TREF fell through 50 mV. At ff_hot, Q 40, without the
release switches, the tank then still rang about VSS with 0.4 V of amplitude, and the rest printed after the
window read 2.42 V. The window now stays open until TREF and the tank are both within 50 mV of VSS.

## EN level shifter held ENA with VDDD off
The shift bench lowers VDDD and EN together with the macro enabled. With the input inverter on VDDD, both
inputs of the latch went low and ENA stayed at VDDA at every corner. In the pd bench at ff_hot the macro then
drew 874 uA from VDDA with EN and VDDD at 0 V. The inverter now runs on VDDA with a high-Vt pull-up, and ENA
falls to VSS. The same case draws 0.486 uA.

## Mirror gate filter bypassed by a PMOS alone
The first bypass of the mirror gate filter was one low-V_T PMOS with its n-well on VDDA and its gate on the
timer's output. At ss_cold, 1.6 V, the gate line sits only about 0.8 V above VSS, and the body effect left the
switch barely on. The 12 MOhm filter then stayed in the path during wake-up, and TREF took 10.8 us to come
within 10 mV, against 7.4 us without the filter and a 10 us limit. The bypass is now a transmission gate whose
PMOS has its n-well on the mirror's side of the switch, and TREF settles in 8.3 us there.

## Cascode gate left unfiltered
With the filter on the mirror gate alone, the reference's gain to the tail current at 10 kHz stopped falling
near 6.3 (31 at DC) however large the filter was made (4 to 12 MOhm, 10 to 20 pF). The mirror devices sit
near their triode edge, so their current follows the cascode's source, and the cascode gate carries the
reference's noise unfiltered. The cascode gate now has its own 12 MOhm in series, with the cascode gates'
own capacitance as the filter's capacitor, and the gain fell to 4.6.

## Gate filter without its capacitor
A 12 MOhm gate filter that relied on the mirror devices' gate capacitance alone put 245 pA/rtHz of its own
thermal noise into the tail current at 10 kHz, more than the 204 pA that was left of the reference's flicker.
Below the filter's corner a resistor's noise at the gate falls only as 1/(C sqrt(R)). The mirror gate now has
2500 um2 of low-V_T PMOS gate to VDDA, about 10 pF where the gate sits, and the resistor adds 49 pA.

## Exponent replica as series strings
To give the DAC's exponent replica four times the unit's gate area at the unit's current, each replica slot
was built as two strings of two unit current sources in series, each with the unit's switch and cascode. A
string of two is not a unit cell: the range went from 15.49 to 16.73 and the largest step from 6.25 to
6.75 % at tt (dac bench, no mismatch), because the exponent ratios rest on the slots being exact unit cells at
every current. The change was taken back. Four times the area in unit cells at the unit's density needs four
times the replica's current, 160 uA of IB_DAC, which the bias block does not give.

## Tail noise read with the tank free
The flicker bench's first noise deck held SRC with a voltage source and tied TANK to TREF through the
inductor. TREF's noise then moved the core device's gate, and the core's current reached the source that
read the tail: the reference's gain to the "tail" at 10 kHz read 13 instead of the mirror's 31, and the flicker
estimate at tt read -135.5 instead of -130.0 dBc/Hz. The deck now holds TANK at TREF's running level too.

## Bypass release left charge on the gate line
With 10 um bypass switches and a gate edge of a few nanoseconds, the release left PG 1.8 mV above the
mirror's own gate at ff_hot. The step relaxes only through the 12 MOhm filter, and the tail current stayed
1.3 % off for the rest of the 60 us run. A slow edge on the PMOS gate alone still left 1.3 mV, since the diode
does not absorb the channel's charge faster than the filter capacitor takes it. Switches of 2 um with a
release over a few microseconds leave 0.14 % at ff_hot and 0.08 % at tt.

## Kick switch gate left unconnected
The first kick's switch took ENA, which was not a port of the bypass subcircuit, so its gate was a floating
net of its own. The operating point failed (singular matrix, then gmin and source stepping) and ngspice went
on from a transient operating point, and the kick did nothing. ENA is now a port of the bypass.

## DAC sweep in fewer simulator runs
The DAC bench's 64-point DC sweep falls back to gmin stepping at every point, which takes about 35 to 60 s a run
at nominal, and the row dac_monotonic runs it 30 times. Two other ways of taking all 64 codes in one run were
tried at tt against the DC sweep. Code lines that move linearly between neighbouring codes in quarter steps made
Newton start closer to each solution, but the half-on switches needed gmin stepping at almost every point and
the run took four times as long. A transient staircase of the codes took 12 s, but the tail currents at the end
of each step were up to 3.5 % off the DC figures even with 8 us a code, because every code change kicks the
filtered bias lines and the held SRC through C2, so the smallest step read 0.37 % against 3.18 %. Neither was
adopted, and the bench keeps the DC sweep. The DAC's planted fault now reruns only the nominal row's three runs.

A third way ran one operating point a code in a control loop of one ngspice process, with the last solution as
the next code's start and 500 iterations allowed before gmin stepping. At tt it took 9.5 s against 40 s for the
sweep with the same currents and steps, but at ff_hot it took 33 to 61 s and at ss_cold 27 to 49 s against
about 30 s for the sweep, so it was not adopted either. The fallback to gmin stepping happens inside
lacoil_bias: the bias block alone falls back on every point, even when one code is solved three times in a row,
and it still did so with each of its groups of devices, its MOS capacitors and its filters taken out one at a
time.

## PMOS far from an n-tap in the DAC
The first drawing of lacoil_dac failed only Magic's latch-up rule, which wants every diffusion within 15 um of
a tap. The decoder's and the cascode bias's PMOS sat in one n-well whose single tap was farther than that from
its last devices. Two more n-taps in that well cleared it, and LVS matched on the first run.

## Bias pieces that failed DRC
Before the whole bias block was drawn, a small cell of its pieces (a mirror unit, one and two 400 um resistor
segments, a C_T finger, a MIM, the deep-n-well replica device and the high-V_T PMOS) was checked alone. It
failed three rules: the resistor implant (rpm) was narrower than 1.27 um, diffusions lay more than 15 um from a
tap (LU.2 and LU.3), and the deep n-well lay closer than 4.5 um to another n-well (nwell.7). Each C_T finger of
100 x 20 um now has a tap on both sides, the resistor implant covers each whole chain, and the deep n-well of
the replica device keeps its spacing. The whole block then passed both DRC decks.

## Gate filter bypassed by wiring capacitance
The first extraction of lacoil_bias showed 108 fF from PG to PGD through neighbouring tracks and trunks. That
capacitance lies across the 12 MOhm gate-line filter and lets PGD's noise near 3.35 MHz reach the mirror's
output gates. The tracks and trunks were reordered so that PG and PGD no longer run side by side, which brought
the coupling to 12.6 fF.

## Clamp onset with segmented resistor heads
The clamp's 150 kOhm onset resistor is drawn as four series segments of 37.5 um. Each segment adds about
0.9 kOhm of contact head, so the extracted onset lies about 6 mV (2 %) above the schematic's at every corner,
0.318 V against 0.312 V at tt. The onset row's window of 0.27 to 0.35 V holds both.

## Probes of renumbered devices
Three benches read device currents of the clamp by their schematic names (`@m.xclamp.xmcn...[id]`), which the
extracted clamp no longer has, since Magic renumbers its devices. start.spice now reads the clamp's current
through a 0 V source at its TREF pin, which in START carries the clamp device's drain current alone because the
release switches are off. The whole-circuit wake-up no longer prints clamp_ua and the power-down entry bench no
longer prints the release switches' leakage, because neither can be told apart from the other devices at a
pin of the drawn cell. The clamp's current at the lowest regulated trough is printed by the clamp's own onset
bench instead (regulated_trough_ua). The phase-noise bench split the bias block's noise into the bias line
and the TREF loop by instance names, which the flat extraction loses too. It now finds the TREF loop by its
connections, and tests/test_bias_groups.py shows that the rule gives the named groups on the flattened
schematic.

## Compliance ladder with the drawn blocks
The compliance bench stepped gmin in a fixed two-stage ladder (gminsteps=2), which was faster than ngspice's
dynamic stepping on the schematic blocks. With the DAC and bias block extracted, the ladder and source stepping
failed at every point of the full-scale sweep at ss_cold, ngspice fell back to a transient operating point at
each, and the tail currents came out off by up to a factor of nine, so the crossing was never found. The bench
now keeps the dynamic stepping, which found a compliance of 0.215 V at ss_cold in 20 s. The phase-noise bench's
own compliance sweeps at the regulated codes kept their ladder, since none of their points fell back.

## Flicker runs cut their step at the squarer's edges
With the drawn blocks extracted, the flicker bench's TREF run at ss_cold took 6382 time points in its window
against the 6250 that its fixed 2 ns step gives, and the bench refused it. The truncation error control cut the
step near each edge of the squarer's output, 265 to 421 times a run, so the runs no longer took the same steps.
The bench now sets trtol to 20, with which the same deck took exactly 6250 points, so that the fixed maximum
step binds at every point as the bench assumes.

## Rows moved by the drawn DAC, bias block and clamp
In run P, the first CI run with the DAC, bias block and clamp extracted, the whole-circuit search ended on
another code at three of the seven wake-ups than in run M, where only the core was drawn: 30 against 29 at tt,
Q 20, 12 against 13 at ss_cold, Q 40, and 14 against 12 at ff_hot, Q 40. The extracted bias block gives the DAC
0.2 % (tt) to 0.7 % (ff_hot) more current than four times IREF (bias_mirror_ratio), and the tail's unit current
fitted at ss_cold rose from 4.83 to 4.92 uA, so where a code's amplitude lay within a fraction of a percent of
the detector's trip the search now stops one code away. Every amplitude stays in the window (0.446 to 0.467 V).
The step of two codes at ff_hot, Q 40 is larger than these currents explain, and its cause was not traced. At tt,
Q 20 the extra code took the wake-up and the re-wake from 119.5 to 122.5 us, the amplitude from 0.449 to
0.463 V and the active current from 0.438 to 0.444 mA. The TREF start-up at ff_hot, whose bench holds the drawn
bias block and clamp, rose from 7.77 to 8.28 us against its 10 us limit. The bias block's wiring adds 13.5 pF,
4.0 pF of it on TREF beside the 2 nF of C_T, which is too little to explain a 7 % slower start, and the cause
was not traced. The tail margin at ss_cold, Q 10 fell from 71 to 68 mV against its 50 mV limit.
