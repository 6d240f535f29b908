# Regulated loop gain, attempt 2

The low exponents were run denser: groups of 1.5, 3, 4.5 and 24 um, so that 1.5, 4.5, 9 or 33 um of the core
device were on. The pnoise bench (schematic, three corners, Q 10, 20 and 40) gave loop gains of 1.36 to 1.75,
inside the window of 1.3 to 2.0. The width step at each exponent boundary moved gm far more than the 3.2 % current
step, and at tt, Q 13 the amplitude went from 0.436 V at code 47 to 0.648 V at code 48, so the search settled above
the amplitude limit of 0.60 V. The attempt was not adopted. The full note is in the design failure notes,
"Regulated loop gain with finger groups".
