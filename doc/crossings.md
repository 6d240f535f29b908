# Crossings

The signed-off corners are tt, ss_cold (ss, 1.6 V, -40 C, passives high) and ff_hot (ff, 2.0 V, 125 C,
passives low). You can run each block's shortest bench at the other crossings that the specification's ranges
allow with `make crossings`. It uses crossings/lacoil_crossings.toml, which lies outside signoff/ and so stays
out of CI, and prints the project's own crossing rows with the signed-off limits.

| Corner | Process | VDDA | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.6 V | 125 C | typical |
| ss_hot_high | ss | 2.0 V | 125 C | typical |
| ff_cold_low | ff | 1.6 V | -40 C | typical |
| ff_cold_high | ff | 2.0 V | -40 C | typical |
| ff_hot_low | ff | 1.6 V | 125 C | typical |
| ss_cold_rclow | ss | 1.6 V | -40 C | low |
| ff_hot_rchigh | ff | 2.0 V | 125 C | high |

## Results

Every figure below is from the schematic, from one `make crossings` run of commit 5f618a3 (8.3 minutes on
8 cores). The start bench runs at Q 10 and Q 40, and the table gives the worse of the two.

| Corner | dac min step | det trip | squarer margin | squarer start-up | TREF margin | TREF start-up | START gate stress | p-well forward | TANK crest |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_low | 3.15 % | 0.440 V | 61.4 deg | 2.29 us | 82.1 deg | 6.77 us | 1.550 V | -0.277 V | 2.56 V |
| ss_hot_high | 3.17 % | 0.440 V | 60.2 deg | 2.36 us | 81.7 deg | 7.02 us | 1.949 V | -0.560 V | 2.61 V |
| ff_cold_low | 3.20 % | 0.452 V | 54.0 deg | 2.28 us | 77.2 deg | 5.26 us | 1.550 V | -0.357 V | 2.25 V |
| ff_cold_high | 3.20 % | 0.452 V | 53.5 deg | 2.36 us | 76.6 deg | 5.19 us | 1.950 V | -0.707 V | 2.25 V |
| ff_hot_low | 3.13 % | 0.441 V | 66.2 deg | 2.55 us | 81.7 deg | 6.70 us | 1.550 V | -0.378 V | 2.24 V |
| ss_cold_rclow | 3.20 % | 0.452 V | 59.8 deg | 1.67 us | 82.2 deg | 5.45 us | 1.550 V | -0.241 V | 2.52 V |
| ff_hot_rchigh | 3.15 % | 0.440 V | 68.1 deg | 3.26 us | 78.5 deg | 7.02 us | 1.949 V | -0.670 V | 2.32 V |
| Limit | at least 0 | 0.43 to 0.51 V | at least 45 deg | at most 10 us | at least 45 deg | at most 10 us | at most 2.0 V | at most 0.3 V | |

Every crossing row is met. The START gate stress equals VDDA less 50 mV at each crossing, because the stress
window opens when TREF passes 50 mV while TANK still rests at VSS. The START trough itself stays higher
than that.

## Case mended

Before the TREF replica filter was shortened, TREF took 10.05 us to settle at ff_hot_rchigh, against the
10 us limit. The design failure notes give the cause and the fix ("TREF start-up at ff, 125 C with high
resistors"). The row crossing_tref_startup keeps the case.

## Not run here

The whole-circuit benches (wake, rewake, push, search, pnoise) do not run at the crossings; their rows are held
at the three signed-off corners only.
