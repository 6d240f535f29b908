# Regulated loop gain, attempt 1

The 24 um core device was split into finger groups of 1/8, 1/8, 1/4 and 1/2 of its width, enabled by the
exponent through pfet_01v8 drain switches to VDDA. The pnoise bench at Q 10, 20 and 40 at the three corners
(schematic) gave loop gains of 1.46 to 1.85 at tt, 1.63 to 2.05 at ss_cold and 1.24 to 1.57 at ff_hot, against
the window of 1.3 to 2.0. The corners spread the loop gain by about 1.31 at each Q, and the 1/(1 + r^2) term puts
Q 10 about 1.26 below Q 40, so the attempt missed at both ends. The width step at an exponent boundary also moved
the amplitude by 65 % at tt, Q 10. The full note is in the design failure notes, "Regulated loop gain with finger
groups".
