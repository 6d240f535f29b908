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
     - start_gate_stress and start_pwell_forward on wake at Q 10 and 40; the start bench; the wake bench
       prints clamp_ua at the regulated state.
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
