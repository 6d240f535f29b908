# Regulated loop gain, attempt 3

Six groups of 1.25 x 0.15 um fingers were enabled by the exponent and the top mantissa bit, so that the enabled
width stepped at codes 16, 24, 32, 40 and 48 (3.75 to 33.75 um). The pnoise bench (schematic) gave loop gains of
1.37 to 1.84 over the three corners at Q 10, 20 and 40. The envelope then relaxes with Rp C / (LG - 1), several
microseconds at Q 40, so a trial that starts from the previous, larger amplitude still read clear at its decision
13 us later. The whole-circuit wake-up ended at 0.389 V at tt, Q 40 and 0.428 V at ff_hot, Q 40, below or near the
amplitude limit of 0.40 V. The loop-gain window conflicts with the sequencer's trial time at high Q, and the attempt
was not adopted. The full note is in the design failure notes, "Regulated loop gain with exponent and M3 groups".
