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
