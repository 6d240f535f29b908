Design review
=============

The plan was reviewed before design work began, and a second review of the plan followed. This table
keeps each finding, its severity, the fix or the reason for none, and the bench or test that covers it
now. A finding whose fix is not built yet says so. Figures come from the schematic runs named in the
README's results table.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A 50 pF divider caps the core's negative conductance below what Q 10 needs to start, and more gm lowers it.
     - blocks rows
     - Divider from the exact expression G = gm k(1-k)/(1+r^2): C1 250.9 pF, C2 376.4 pF of cap_mim_m3_1, k = 0.4.
     - wake at Q 10, every corner; pnoise prints loop_gain, r and k.
   * - R2
     - At 1.6 V, ss, -40 C the tail has no headroom at the SRC trough once body effect raises V_GS.
     - blocks rows
     - The core device sits in its own p-well tied to SRC; TREF follows the core's V_GS through a replica.
     - wake prints src_min_v, the lowest SRC; compliance prints compliance_v (row tail_compliance).
   * - R3
     - NMOS pass switches driven from VDDD leave the switched groups in triode.
     - blocks rows
     - Source-switched unit cells; the exponent replica uses the same switches; only EN is level-shifted.
     - dac_monotonic at three corners with 10 mismatch samples; dac prints max_step_pct.
   * - R4
     - With a small C_T the core's AC current puts tens of mV of ripple on TREF and lowers the trip.
     - blocks rows
     - 2 nF of MOS capacitance on TREF, driven by a buffer with a stability and a start-up row.
     - tref_stability, tref_startup; wake prints tref_ripple_mv.
   * - R5
     - Full-scale kicks after START leave the amplitude high, so a low code reads clear.
     - blocks rows
     - No kick at full scale after START; a failed trial kicks at the lowest cleared code.
     - Not covered in the project yet: seqtb is pending. The sequence was exercised during design in an Icarus bench that is not part of the project.
   * - R6
     - The peak follower runs at about nine times the matched follower's current density, so the trip is high.
     - blocks rows
     - Threshold follower at 1/9 of the peak follower's width, same bleed and load.
     - det_trip at every corner.
   * - R7
     - An unbypassed VB_CS puts the replica's noise on every cell that is on.
     - blocks rows
     - 84 pF MOS bypass behind 10 kOhm on VB_CS and VB_CAS; the bias line is a source of its own in the estimate.
     - pnoise prints share_bias_line_db; the estimate's tests fail on a missing source.
   * - R8
     - Without the body term the loop gain is low, and one device cannot serve every Q.
     - blocks rows
     - Body tied to SRC; Iu from the corner extremes (5 uA); the amplitude step is measured.
     - pnoise prints loop_gain and amp_step_pct; see S2 for the high end. dac_unit_current holds Iu within 10 %.
   * - R9
     - In power-down the mirror's diode or the bench's sink draws from VDDA.
     - blocks rows
     - Series switch at IREF, the pin tied to VSS, every bias line to its off rail.
     - powerdown_current at ff_hot with the sink connected.
   * - R10
     - PK and TH keep their charge through power-down, so START ends on the first edge.
     - blocks rows
     - DRST held in OFF and for the first 4 START cycles; the comparator latch is forced low while ENA is low.
     - rewake_wakeup and rewake_amplitude.
   * - R11
     - EN released inside the recovery window splits the state register.
     - minor
     - Two-flop synchroniser with asynchronous assert; unused states return to OFF; EN edge mid-cycle in wake.
     - EN edge mid-cycle in wake and rewake. logic_reset and seqtb are pending; the design-time Icarus bench is not part of the project.
   * - R12
     - During START at Q 40 the tank swing exceeds the regulated range.
     - degrades
     - START ends at the first valid clear. The swing turned out larger than expected (S1).
     - wake prints tank_max_v and tank_min_v.
   * - R13
     - The wake-up deck runs 12 times in CI, not 22.
     - none
     - None needed.
     - CI time in the README.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - Full scale at START drives the tank far beyond the regulated range. The stress bench at Q 40, ff, 125 C
       gave TANK from -1.24 to 3.47 V, 3.2 V from gate to drain and SRC 0.84 V above the deep n-well; the whole
       circuit at tt, Q 20 gave 2.39 V and 0.50 V.
     - blocks rows
     - Still open. A clamp between TANK and TREF was sized and not built: diode-connected MOS stacks spread too
       far over corners, and the kit's diode models carry a series resistance of picoohms that breaks the
       simulator's current accuracy.
     - start_gate_stress and start_pwell_forward, listed as pending.
   * - S2
     - One fixed core device runs at a higher gm/I at Q 20 and 40, so the regulated loop gain rises well above 1.5.
     - degrades
     - Still open. Measured loop gains are 1.47, 2.14 and 2.70 at Q 10, 20 and 40 (tt). Finger groups switched
       with the exponent are the planned fix.
     - regulated_loop_gain at Q 10, 20 and 40, listed as pending.
   * - S3
     - A slow VTH filter lets START read clear early and locks the search to a low code.
     - blocks rows
     - Fixed. VTH must be within 10 mV of TREF + 0.45 V 15 us after EN rises, and START accepts no CMP
       sample before its 18th cycle. The wake bench filters VTH with 2.7 us, which alone takes 14 us to
       settle, and TREF's own movement during START delays VTH further (24 to 43 us), so the bench is
       slower than the limit and the search still ends inside the amplitude window.
     - wake prints vth_settle_us; wakeup and amplitude rows.

Review of revision 2
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - A clamp referenced to TREF needs a bias node above VDDA at ss_cold, so its onset falls into the
       regulated swing.
     - blocks rows
     - Built. The clamp's bias nodes lie inside the rails: its gate comes from a replica diode on
       V_ON = I_CL R_ON above VSS, and there is no upper clamp.
     - clamp_gate_stress and clamp_pwell_forward on the start bench at every corner and at the crossings;
       amplitude at Q 10 and 40.
   * - T2
     - A TREF-referenced trough clamp cannot meet both the regulated window and the stress limit over the
       resistor's spread, and the p-well still rises above a deep n-well on TREF.
     - blocks rows
     - Built. The clamp is referenced to VSS (onset 0.28 to 0.32 V over the corners) and the deep n-well is on
       VDDA. The wake-up's stress window opens once TREF leaves VSS, since the power-down rest puts VDDA itself
       across the core (printed as rest_stress_v).
     - start_gate_stress and start_pwell_forward on wake at Q 10 and 40; the start bench; clamp_onset on the
       drawn clamp alone, whose bench prints the clamp's current at the lowest regulated trough
       (regulated_trough_ua).
   * - T3
     - A PMOS upper clamp with its n-well on TANK forward-biases on every negative half cycle.
     - degrades
     - No PMOS clamp is built. The trough clamp alone bounds the crest (tank_max_v 1.80 to 2.63 V on the start
       bench in CI run H, extracted core).
     - start bench prints tank_max_v; amplitude rows at Q 40.
   * - T4
     - Exponent groups alone may not fit the loop-gain window, and the width doubles within one code at an
       exponent boundary.
     - blocks a row
     - Open after three recorded attempts (design failure notes, "Regulated loop gain with finger groups" and
       "Regulated loop gain with exponent and M3 groups"). They either missed the window or met it and broke the
       amplitude window, at an exponent boundary near Q 13 or through the slower envelope at Q 40. The fixed
       core device stays, at loop gains of 1.26 to 3.14 in CI run H.
     - regulated_loop_gain at Q 10, 20 and 40, every corner, listed as pending.
   * - T5
     - The CI budget counted push at 4 minutes while it ran the whole search, and left out builds and layout.
     - degrades
     - push holds a fixed code (29, the tt, Q 20 regulated code) with the tank kicked near its amplitude; the
       mismatch row runs on the search bench; the wake-up decks stop 6 us after READY; rewake's power-down falls
       inside the first search.
     - CI wall and CPU time and each deck's minutes in the README. CI run H took 26.2 minutes on 8 cores and
       132 CPU minutes.

Review of the landed design
---------------------------

One reviewer read the landed circuits, benches and notes, and the waveforms and times of a CI run on a second
machine. Each finding was checked against a netlist, a kit model card or that run's waveforms. L8 and L9 came
from the same reading of the circuits and decks, and L10 from a later whole-circuit wake-up. The failing
cases' figures come from that run or from `signoff sim` runs of the earlier circuits. Every row in the last
column is met in CI run L, of commit d8bc835 (extracted core, other blocks schematic), except the drawn core's
phase-noise row (L7) and the CI budget (U5), which stay open in signoff/pending. The README gives the figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - When EN falls while the tank rings, TANK and SRC go below VSS. SRC has no path down with the tail off and
       stayed near -0.3 V for all of a 20 us power-down; at ff_hot, Q 40 in START the core saw 2.45 V.
       No figure read it, since the wake-up windows opened at the last rise of EN.
     - reliability
     - Release switches in lacoil_clamp from TANK and from SRC to TREF, gates on ENA_B (U1, U6). The wake-up
       windows for stress and minima open at the first rise of EN.
     - powerdown_tank_min, powerdown_src_min, powerdown_src_end and powerdown_gate_stress on the pdentry bench
       at Q 10 and 40, every corner; rewake_gate_stress, rewake_tank_min and rewake_src_min.
   * - L2
     - With VDDD off and EN low the level shifter's unpowered input inverter left ENA in its last state, and a
       running macro stayed on at code 0 (874 uA at ff_hot in the pd bench).
     - reliability
     - The shifter's input inverter runs on VDDA with a high-V_T PMOS, which EN at VDDD holds off with VDDD up
       to 0.4 V below VDDA.
     - powerdown_current_noddd at ff_hot (pd bench, VDDD at 0 V after a run).
   * - L3
     - Merged extracted devices were written "w=4 m=8" without mult, so each drew one finger's mismatch.
     - wrong figures
     - The extraction writes mult=N beside m=N.
     - tests/test_extract.py; dac_monotonic and amplitude_mismatch on the drawn core.
   * - L4
     - Magic wrote the parasitic capacitors in another order on each run, and push_ppm moved by up to 1.1 ppm
       between runs of the same sources.
     - wrong figures
     - The extraction sorts and renumbers its elements.
     - tests/test_extract.py: shuffled copies of a small extraction and two extractions of the drawn core
       give the same text.
   * - L5
     - The tail sat 11 mV above its full-scale compliance at the SRC trough at ff_hot, Q 10, with no row on it.
       The phase-noise bench, measuring at the regulated code, found -4.7 mV there.
     - margin
     - The TREF replica's allowance is fed by a threshold difference over res_high_po, a V/R current (U4).
       The cascode bias was not changed.
     - tail_margin at Q 10, 20 and 40, every corner.
   * - L6
     - The command benches and the tail fixture left out the top level's wire loads and the detector and
       squarer on TANK and SRC, and the noise sum left out their noise. The phase-noise bench failed on the
       schematic core's dummies.
     - degrades
     - The top level's wire estimates are one subcircuit (lacoil_wires) that the analog level, the command
       benches and the tail fixture share, and they hold every block as the macro wires them. The detector,
       comparator and squarer are summed in the estimate; the dummies count with the tail.
     - pnoise prints share_detector_db and share_squarer_db; `signoff sim signoff/lacoil_core.toml pnoise
       --schematic` runs.
   * - L7
     - The drawn core's phase-noise row was listed as a tool limit, but a row whose bench holds undrawn blocks is
       rightly judged on their schematics.
     - record
     - The pending row says so. It closes when the blocks that its bench holds are drawn.
     - lacoil_core's phase_noise row.
   * - L8
     - The reference's flicker reached the tail through the bias mirror. At the regulated code the frequency
       moves by about 8 MHz/A of tail current, so the flicker part of the tail's noise gave -130.1 dBc/Hz
       at 10 kHz at tt and -128.7 at ff_hot (estimate), 95 % of it from the IREF sink, which the
       specification's white estimate leaves out.
     - degrades
     - 12 MOhm filters on the mirror's gate lines, bypassed by a timer for 12 us after EN with a kick capacitor,
       so the wake-up is unchanged. The DAC replica keeps its area, since its own flicker sits below
       -140 dBc/Hz. The datasheet gives the IREF noise that keeps the flicker estimate within -130 dBc/Hz.
     - flicker_phase_noise (flicker bench, Q 20, every corner).
   * - L9
     - The push deck's 1 ns pulse source added no time points, so the deck ran at a 4 ns step.
     - wrong figures
     - tran's maximum step is 1 ns over both of its runs, one at each supply from its own operating point; halving it moved push_ppm by 0.1 ppm at tt.
     - pushing and pushing_stretch.
   * - L10
     - At high Q a clear trial's amplitude still falls while the next, lower code is judged, so the search can
       end below the lowest settled clearing code.
     - minor
     - Datasheet states it, since the specification fixes each step's settling.
     - none

Review of revision 3
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - U1
     - A quench on TANK alone leaves SRC below VSS, since the core's V_GS relaxes only logarithmically.
     - blocks a row
     - The second release switch, from SRC to TREF.
     - powerdown_src_min and powerdown_src_end at every corner.
   * - U2
     - A quick re-wake at the retained code overruns 150 us when it has to fall back to a full search.
     - blocks a row
     - Withdrawn with the quick re-wake. Every re-wake is a full search.
     - none needed
   * - U3
     - After Q falls during power-down, a quick re-wake's checks at the old code let the tank die.
     - blocks a row
     - Withdrawn with U2.
     - none needed
   * - U4
     - A 50 mV tail margin cannot come from raising TREF, and the replica's resistor drop followed the resistor
       corner.
     - blocks a row
     - The replica's allowance is fed by a V/R current of the same resistor type.
     - tail_margin at every corner.
   * - U5
     - The CI budget would take about 120 minutes on 2 cores.
     - blocks landing
     - 150 CPU minutes at most; rewake drops EN in START for 10 us and runs in a configuration of its own beside
       the wake-ups; the DAC's planted fault is judged on a nominal row at three corners instead of 30 mismatch
       runs.
     - the README's CI record. Not met: run M took 25.8 minutes on 8 cores and 187 CPU minutes, of which the
       eight whole-circuit wake-ups took about 120, and run P, with the DAC, bias block and clamp drawn and
       extracted, 35.3 minutes and 248 CPU minutes, of which the wake-ups took about 166 (ci-time in
       signoff/pending).
   * - U6
     - The TANK release switch only clamps the trough until TREF falls, since its overdrive is negative with
       its gate at VDDA and its source near TREF.
     - minor
     - Sized at ss_cold as a clamp that becomes a switch: a 5 V NMOS (nfet_g5v0d10v5, 4 x 5 um, L 0.5), because
       its gate at VSS sees TANK's crest of up to 2.63 V in START.
     - powerdown_tank_min at ss_cold, Q 40.
