# Oscillator model

model/lacoil.va is the behavioural view of lacoil with its sensor: the tank between TANK and TREF, the
core's negative conductance and the chip capacitance at TANK. It is continuous-time Verilog-A, compiled by
OpenVAF with `make model` into build/model/lacoil.osdi. The model bench fits its parameters at each corner
and holds it to the transistors (row model_fit).

## Equations

The tank is L in parallel with C_T + C_chip and Rp = Q w0 L, w0 = 2 pi 4.04 MHz, as in the benches'
sensor. The chip capacitance is C_chip = C1 C2 / (C1 + C2) + C_par. The tail current follows the DAC's
floating-point transfer, I = I_u (16 + M) 2^E, from the instance's code. The core pushes the current

    i = g I tanh(v / V_s),   V_s = V_ref (I / I_ref)^n

out of TANK, where v = V(TANK) - V(TREF). Its describing function is the negative conductance G(A, I),
which is g I / V_s for small amplitudes and falls to 4 g I / (pi A) for large ones. The tank settles at the
amplitude where G(A, I) = 1/Rp.

| Port | Function |
|---|---|
| tank | sensor hot end, the core's gate |
| tref | sensor cold end, the tank's DC level |

| Parameter | Kind | Default | Meaning |
|---|---|---|---|
| code | instance | 0 | tail code, exponent in bits 5:4, mantissa in bits 3:0 |
| inductance, capacitance | model | 4.7 uH, 330 pF | sensor L and C_T |
| q, f_q | model | 20, 4.04 MHz | sensor Q, and the frequency at which Rp = Q w0 L is taken |
| c1, c2, cpar | model | 250.9 pF, 376.4 pF, 0 | divider and the capacitance beyond it at TANK |
| iu | model | 5 uA | DAC unit current |
| gain, vs_ref, exponent, iref | model | 0.5, 0.1 V, 0.5, 100 uA | core nonlinearity g, V_ref, n, I_ref |

You instantiate it in ngspice with the OSDI loaded by an `osdi build/model/lacoil.osdi` line in
.spiceinit. `pre_osdi` is not a command that ngspice 45 knows there.

    .model lacoil_fit lacoil q=20 iu=4.97u gain=0.557 vs_ref=0.105 exponent=0.54 cpar=-4.7p
    N1 tank tref lacoil_fit code=31

## Fit

benches/model.py (bench model) fits the parameters at its corner from block runs of the core, DAC, bias
and clamp, with the extracted core. lacoil/model.py holds the fitting code.

1. The DAC's tail current is taken at eight codes with SRC held at 0.6 V and the core device off, and I_u
   is fitted to them in relative terms.
2. TANK is driven against TREF by a sine at the tank's nominal frequency, at 0.25, 0.40, 0.55 and 0.70 V
   in turn, each held for 10 cycles and read over its last 6, at codes 20, 32 and 44. The fundamental of
   the drive's current gives G and the capacitance at TANK at each point.
3. g, V_ref and n are fitted to the twelve values of G in relative terms, and C_par is the capacitance at
   the regulated code's amplitude, from a plane in amplitude and log current, less the divider's nominal
   series value. C_par therefore also holds the MIM corner and the core device's reactive current.
4. The regulated code is the lowest code whose fitted amplitude reaches the detector's 0.47 V. The
   model and the transistors then run at that code and 3 and 6 codes above it, at Q 20, kicked to the
   fitted amplitude at 0.5 us. The transistors run for 20 us and the model for 60 us. Each amplitude is
   the mean peak over the last 3 us, and a run whose mean peak moved more than 0.5 % from the 3 us
   before fails as unsettled.

amp_err_pct is the largest absolute difference of the model's amplitude from the transistors' over the
three codes. The bench also prints the fitted parameters, the fit's misfit, each code's two amplitudes and
frequencies, and its own CPU time. Any failed simulation, fit or settling check makes it exit non-zero.
When it passes, it writes the fitted g, V_ref, n, I_u, C_par, C1, C2 and the corner's name, in SI units, to
model_fit.json in its run folder.

## Uses of the fit

`make model-sweeps` (benches/model_sweeps.py) runs this bench and the det bench at tt, ss_cold and ff_hot,
then runs the compiled model at every Q from 10 to 40 in steps of 2 through the sequencer's search, and at
all 64 codes at Q 20. It writes the tables to the model sweeps (doc/model_sweeps.md), which also give the
sweep's CPU time. `make envelope` (tb/envelope.py) writes the sequencer bench's envelope parameters from the
same fits, and `make plots` draws the search's results and the DAC transfer (doc/plots.md).

## Results

From `signoff sim signoff/lacoil.toml model --corner CORNER` at each corner, outside CI, extracted core.
CI run H, the CI run of commit 7d30041, gave the same amp_err_pct and unit currents.

| Corner | amp_err_pct | Codes | Transistors | Model | g | V_ref | n | C_par | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.97 % | 31, 34, 37 | 0.487, 0.574, 0.677 V | 0.483, 0.568, 0.670 V | 0.557 | 0.105 V | 0.541 | -4.0 pF | 0.99 min |
| ss_cold | 0.86 % | 31, 34, 37 | 0.485, 0.571, 0.671 V | 0.483, 0.566, 0.665 V | 0.561 | 0.091 V | 0.556 | +14.9 pF | 1.06 min |
| ff_hot | 1.79 % | 32, 35, 38 | 0.483, 0.590, 0.691 V | 0.475, 0.580, 0.685 V | 0.550 | 0.133 V | 0.508 | -21.8 pF | 0.86 min |

The model's amplitude is 0.4 to 1.8 % below the transistors' at every checked code. The fit's worst
misfit in G is 2.1 to 2.7 %, and the DAC's unit current fits the eight codes within 0.5 %. The model's
frequency is 0.2 % above the transistors', because C_par is taken from the drive at the tank's nominal
frequency. The row is printed as met on the schematic, since the DAC, bias and clamp have no layout.
The CPU minutes are the bench's own count, the Python process and its ngspice and OpenVAF runs on one core.

The fitted unit current, printed as iu_ua, was 4.97 uA at tt, 4.83 uA at ss_cold and 5.06 uA at ff_hot.
The row dac_unit_current holds it within 4.5 to 5.5 uA, 10 % about its design value of 5 uA, and catches
the planted replica fault (tests/faults/dac_replica_width.patch), which fits 6.34 to 6.61 uA.
