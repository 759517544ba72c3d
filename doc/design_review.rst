Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification, the locked limits and the plan. They worked concrete cases by
hand and in Python, without simulation, and reported only faults they could
show. A second reading of the plan and the specification added two cases (S1
and S2). The table keeps each finding, its severity, the fix and the test or
run that covers it. Where the covering part is not built yet, the part is named
and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - A fixed comparator delay of 5.1 ns bends f(V) by 1.01 % of span at tt
       and 1.07 % at ss over 0.7 to 1.4 V, against a 1 % limit.
     - serious
     - The comparators' first stages take their tail current from copies of
       the V-to-I current (``icmp_h``, ``icmp_l``), so most of the delay
       scales as R / V.
     - ``force_lin`` at every corner; ``comparator`` (delay against ramp
       slope); ``osc_core`` (linearity of the core alone)
   * - DR2
     - A fixed delay and a 2 % force-drift bow together give -15 C at -40 C
       after the 30/110 C trim.
     - serious
     - Delay scaled as in DR1, force drift designed to 1 %, vl slope chosen
       from the trimmed sensing error.
     - ``force_drift`` (stretch row printed); the model's rows
       ``trim_error_hot`` and ``trim_error_cold`` at every corner with eight
       mismatch samples, which print the cold error split into its drift,
       delay, TC2 and delta-VBE terms; the datasheet plots the error after
       trim of every sample against temperature
   * - DR3
     - A plain two-stage comparator needs about 2.5 ns, which puts ss at
       14.6 MHz and resolution at 0.286 C per count.
     - serious
     - Low-swing preamplifier comparators biased as in DR1, C centred for
       19 MHz from the comparator bench.
     - ``comparator``; ``sense``; the model's row ``resolution``
   * - DR4
     - An oscillator stopping 99 us into a window left a partial count
       flagged valid; avdd arriving mid-window gave a torn count.
     - serious
     - ack must rise and fall within 12 clk_ref cycles of gate, the count is
       copied when ack falls, an invalid conversion reads 0 and the first one
       after reset is discarded (``rtl/snaptherm_counter.sv``).
     - ``sweep`` (normal path); ``counter_tb`` (row ``counter_bench``):
       the oscillator stopping 40 and 99 us into a window reads 0 there and
       while it stays stopped, 3 MHz reads 0 or exactly the model's count
       and 1.5 MHz always 0, and an oscillator starting 30 us into a window
       reads 0 there and the right count after
   * - DR5
     - Uncascoded PMOS mirrors move f by about 1.6 % from 3.0 to 3.6 V.
     - serious
     - Output cascodes on the charge source, the NMOS-mirror feed and the
       bandgap outputs, mirror L of 1 um or more.
     - ``force_drift`` at 3.0, 3.3 and 3.6 V; the model's supply term
       (block runs at 3.0 and 3.6 V, ``supply_error_c``) inside its trim rows
   * - DR6
     - Rail-to-rail sg13_hv gates see 3.6 V at ff_hot against a 3.3 V rating.
     - serious
     - Rated lengths (NMOS 0.6 um, PMOS 0.5 um) on every gate that sees avdd.
       The 0.3 V excess at the top of the supply range stays and is stated.
     - ``make hv_gates`` (outside CI): every sg13_hv device above 3.3 V at
       ff, 3.6 V, 125 and -40 C, in both modes and on a supply ramp, with
       its length, listed in the datasheet. It found the level-up shifter's
       input devices at 0.45 um with 3.6 V from gate to drain, now drawn at
       0.6 um, and transient excesses that the design notes record
   * - DR7
     - Nothing exercised supply order; a cross-coupled shifter with both
       inputs low can connect the force pin.
     - serious
     - The level-up shifter is sized so that force_hv defaults low. Its dvdd
       detector later tripped in force mode at 3.6 V on ss at -40 C and
       connected vptat to the force input; it was resized (design notes).
     - ``sequencing`` (either supply first, dvdd absent, force mode at
       3.6 V; row ``force_hv_n_in_force_mode``)
   * - DR8
     - vh at 1.20 V climbs 0.4 to 0.5 mV/K with the kit's npn.
     - minor
     - vh at its flat point, about 1.08 V, and vl about 0.58 V.
     - ``bandgap_op`` (vh span over -40 to 125 C)
   * - DR9
     - delta-VBE is 109.5 mV with the card's n = 1.018, not 107.6 mV.
     - minor
     - R1 = 10.95 kOhm.
     - ``bandgap_op`` (vptat)
   * - DR10
     - A cascode gate following a 2.1 V collector needs 3.4 V at ss, -40 C,
       3.0 V.
     - minor
     - Collectors at or below 1.5 V, cascode gates on a fixed bias.
     - ``bandgap_op`` (VCE and collector voltages at each corner)
   * - DR11
     - The supply table missed the 50 uA feed of the NMOS mirror.
     - minor
     - Table corrected.
     - ``supply``
   * - DR12
     - done was defined two ways.
     - minor
     - done pulses at the end of every conversion.
     - ``sweep`` (each conversion must see done pulse); ``counter_tb``,
       which checks done and count on every clk_ref cycle against its model,
       valid and invalid conversions alike
   * - DR13
     - Quantisation was taken as 1/sqrt(12) count instead of up to 0.5 count
       rms.
     - minor
     - The model uses 0.5 count.
     - the model's row ``repeatability`` (stretch), an estimate from .noise
   * - DR14
     - clk_test could stay high after test_clkout fell.
     - minor
     - The divider is held clear while the synchronised test_clkout is low.
     - ``counter_tb``: test_clkout falls in each of the four divider states,
       and clk_test is low for good by the third osc edge
   * - DR15
     - A conversion straddling a change of test_force mixed two frequencies.
     - minor
     - A change restarts the cycle and discards that conversion.
     - ``counter_tb``: six changes (mid-window, early, in the gap and in the
       last cycles of a frame) each read 0 and the next conversion is valid;
       the planted fault ``tests/faults/restart_without_discard.patch``
   * - DR16
     - A 1 mV reference-synchronous ground disturbance can pull the oscillator
       over about 0.18 % near 20 MHz.
     - minor
     - Separate ground wiring inside the macro, joined at one point.
     - ``make pull_sweep`` (outside CI), its run recorded in the design
       notes: no lock at 0.1 mV steps with the separate returns, and a
       lock range of 0.48 % when 1 mV at 20 MHz reaches vh
   * - DR17
     - The longest run is force_drift, 15 operating points.
     - minor
     - force_drift keeps five temperatures by three supplies.
     - CI's measured time in the README
   * - S1
     - Trim and read at one supply per corner hides a supply shift after
       trim; 1.5 % between 3.3 and 3.0 V is about 5 C at 350 K.
     - serious
     - The trim rows take the worst reading over 3.0, 3.3 and 3.6 V after a
       trim at 3.3 V, at each process corner and mismatch sample.
     - ``trim_error_hot`` and ``trim_error_cold``: the model trims at 3.3 V
       and reads every temperature at 3.0, 3.3 and 3.6 V
   * - S2
     - Delay that does not scale as R / V (later stages, latch, drivers)
       leaves force linearity without margin.
     - serious
     - Held. The loop delay came out near 12 ns per period, with a fixed
       part near 7 ns. An rppd resistor of about 940 Ohm in series with the
       ramp capacitor shortens every period by 4 Rs C at any current. The
       core alone went from 1.35 % to 0.11 % of span at tt.
     - ``osc_core`` (project row ``osc_core_linearity``, with and without Rs
       in the design notes); ``force_lin`` at every corner

Review of the first cut
-----------------------

The first cut was read as a designer reads it and run outside CI on the
project's own decks, with probes added where a node was needed. RC1 to RC5
are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RC1
     - Sensing at 125 C, tt: 25.107 MHz at 3.0 V against 25.320 MHz at
       3.3 V (-0.84 %). A part trimmed at 3.3 V and read at 3.0 V errs by
       about 3.5 C.
     - serious
     - A run with each block on its own supply put all of it in the
       oscillator core (bandgap -0.004 %, V-to-I -0.02 %, core -0.82 %).
       The core's turnaround came 64 to 69 ps later per end at 3.0 V, spread
       over the comparator outputs, the latch and the drivers. The core now
       runs from vreg, 2.72 V from a new regulator (``snaptherm_reg``).
       The shift is now 0.03 to 0.04 % at tt, ss and ff.
     - project row ``sense_supply_shift`` (at most 0.25 %, every corner,
       -40 and 125 C); ``force_drift``
   * - RC2
     - vh and vl ripple 6.7 and 3.8 mV peak to peak with the ramp, so the
       window at the crossings differs from the DC one by an amount that
       can move with frequency.
     - minor
     - ``force_lin`` now measures vh at the ramp's up-crossings and vl at
       its down-crossings. At 2 pF the window grew by 0.24 % over 0.7 to
       1.4 V, nearly all of it from vl. With ``force_lin`` started settled,
       an 8 pF vl capacitor holds the change to 0.021 to 0.031 % at tt,
       ss_cold and ff_hot on the extracted core; see the design notes.
     - project row ``crossing_window`` (at most 0.1 %)
   * - RC3
     - vi_loop left the op-amp output unloaded at the loop break, so the
       phase margin read 0.8 to 0.9 deg high.
     - minor
     - A replica follower and resistor now load the op-amp side of the
       break.
     - ``vi_loop`` (row ``vi_phase_margin``)
   * - RC4
     - A whole-sensor microsecond costs about 18 CPU-seconds, and a third
       to a half of each run was simulated start-up; CI took 165
       CPU-minutes, over 80 minutes on two cores.
     - serious
     - .ci/run prints its CPU time. ``sense``, ``supply_sense``,
       ``force_drift``, ``supply`` and ``force_lin`` start from the settled
       operating point with a starting guess for every node
       (``benches/settled_start.inc``), checked against the ramped runs
       within 0.02 %. ``osc_core`` runs one core at a time, ``startup``
       stops at 8 us, and the conversions run at reltol = 1e-3, which moves
       their frequency by about 0.1 %. The conversions keep the ramp because
       the counter discards its first conversion. CI's CPU time is in the
       README.
     - CI's CPU time in the README
   * - RC5
     - Two benches were written by Python generators.
     - minor
     - Plain decks with a parameterised test subcircuit.
     - ``comparator``, ``osc_core``

Review of the core supply regulator
-----------------------------------

The regulator of RC1 adds a block, a rail and a loop, so its plan was
reviewed before it was built by a reviewer who saw only the specification
and the plan. The reviewer worked the cases by hand and in small ngspice
decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - VR1
     - The planned PMOS-input amplifier cannot lift the pass gate above its
       own tail node (about 2.3 V), so vreg followed avdd: 2.709, 2.831 and
       3.329 V at 3.0, 3.3 and 3.6 V (tt, 27 C, 250 uA).
     - serious
     - NMOS input pair with a PMOS mirror load on avdd, feedback on the
       diode side. vreg now moves under 0.5 mV over the supply range.
     - ``reg_loop`` (rows ``reg_line``, ``reg_level``)
   * - VR2
     - A loop broken at the pass gate, across the Miller capacitor, reports
       -57 to -64 deg for a loop that has 61 to 72 deg.
     - serious
     - The loop is broken at the divider's input, which the regulator
       brings out as its own sense pin, wired to vreg at the core.
     - ``reg_loop`` (row ``reg_phase_margin``)
   * - VR3
     - The pass device's gm is 0.6 to 1.3 mS, so the output pole sits at
       4.6 to 10 MHz, two to three times lower than planned, and the margin
       at light load falls near 45 deg with a faster amplifier.
     - minor
     - Miller capacitor of 2.5 pF. Worst margin 64 deg at 100 uA over the
       corners and -40 to 125 C.
     - ``reg_loop`` at every corner, 100 and 400 uA
   * - VR4
     - Before the bias runs vreg sat at 1.8 to 3.0 V, so the start-up row
       passes even if the regulator never settles, and nothing limited its
       level or line regulation.
     - minor
     - Rows on the level, the line regulation and vreg after start-up.
     - ``reg_level``, ``reg_line``, ``reg_startup_low``,
       ``reg_startup_high``

Review of the drawn core
------------------------

The drawn core (commit 40f81e0) was run from a clean clone and read as a
designer reads it, with extra runs of the project's own decks outside CI.
RD1 to RD5 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RD1
     - A clean-clone ``.ci/run`` took 30 min 35 s and 201.7 CPU-minutes with
       the load at 18 on 8 cores, against 22 min and 141.9 recorded from a
       quieter run. ``sweep`` was the critical path, ``conversion`` at tt
       repeated its 27 C run, and a separate match bench would have repeated
       all nine conversions.
     - serious
     - The locked rows ``main_typical`` and ``model_match`` read
       ``sweep.count_27c`` and ``sweep.error_counts``, so each conversion is
       simulated once and the conversion deck serves only ``make sim``. The
       conversions start settled and stop after the second done. ``sweep``
       and ``force_drift`` run their temperatures one after another, and the
       model its decks, so that no bench loads more than the one core that
       the sign-off gives it.
     - CI's wall and CPU time in the README, with the run and machine that
       gave them and the costliest benches
   * - RD2
     - ``bandgap_op`` at ss, wcs, 3.6 V, 27 C, mismatch sample 6 stopped with
       a time step too small at 0.83 us under its 20 ns step.
     - minor
     - A 10 ns maximum step; the crossing was rerun (doc/crossings.rst).
     - ``bandgap_op`` at every corner; the crossing run of ss_cold_high
   * - RD3
     - ``reg_loop`` fed vh from an ideal source. At vh of 1.087 and 1.114 V
       vreg was 2.83 and 2.90 V, and its change from 3.3 to 3.0 V at 400 uA
       grew from 0.6 to 2.0 and 6.6 mV at ss_cold.
     - minor
     - ``reg_loop`` takes vh and its bias from the bandgap, so the sample's
       mismatch reaches the regulator. The pass device went from 40 to
       120 um.
     - project row ``reg_line_mismatch`` (eight samples at tt, 3.0 V,
       400 uA); the same eight samples at ss_cold and ff_hot in
       ``signoff sim`` runs outside CI
   * - RD4
     - The comparators' PMOS wells had a one-sided ntap1 strip instead of a
       closed n-well ring.
     - minor
     - Closed ntap1 rings on every PMOS well, on its own net (design notes).
     - DRC, LVS and ``osc_core`` in ``signoff/snaptherm_osc.toml``
   * - RD5
     - The README's CPU figure came from one quiet run.
     - minor
     - The README names the run and machine of every wall and CPU figure and
       says that both move with the machine's load.
     - README


Review of the finished release
------------------------------

Release 1 (commit 4500146, every row met) was run from a clean clone and read
as a designer reads it, with extra sensing runs outside CI at temperatures
and corners that no bench uses. They agreed with the model within 0.04 % in
frequency and 0.08 C in the error after trim. RE1 to RE4 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RE1
     - vptat at 27 C spanned 0.936 to 1.127 V over the eight tt samples,
       about 7 % sigma, from the unit npn13G2's VBE sigma of 4 to 6 mV
       against 109.5 mV of delta-VBE. The model gave 25.91 MHz at 27 C for
       ff_hot sample 2, and with the corner ratios of 0.838 (ss) and 1.207
       (ff) a 3-sigma part left 14 to 26 MHz. ``sense`` runs without
       mismatch and could not see it.
     - serious
     - Each delta-VBE pair is built from repeated unit devices, 4 : 32
       instead of 1 : 8, at the same density ratio. R1 and R_P are
       interleaved segments of one width, and R_P's segment length
       re-centres the sensing frequency at 19.0 MHz at tt, where ss and ff
       have about the same margin to 14 and 26 MHz.
     - project rows ``bandgap_vptat_sigma`` (sigma of vptat over eight
       samples at 27 C, every corner, at most 44.5 mV, 4.5 % of 0.99 V) and
       ``model_sample_frequency`` (the model's 27 C frequency of every sample
       at every corner within 14 to 26 MHz)
   * - RE2
     - ``tests/faults/vptat_resistor_slip.patch`` applied only with fuzz 2,
       because its context still showed the mirror units before their
       resizing.
     - minor
     - The patch is written anew against the PTAT cell that it changes, and
       every fault patch is checked to apply without offset or fuzz.
     - the ``[[fault]]`` run of the resolution row
   * - RE3
     - ``benches/model_runs.py`` took ``Runner`` from
       ``benches/temperature_runs.py``, which took ``characterise`` back.
     - minor
     - The deck runner lives in ``benches/deck_runner.py``, which both use.
     - pytest (``tests/test_measure.py`` imports both)
   * - RE4
     - The untrimmed error's row has no limit, so its Worst column showed the
       least figure (4.57 C) while the greatest was 120 C.
     - minor
     - The README and the datasheet state the untrimmed error at each corner
       and what sets it.
     - README and datasheet

Review of the plan of release 2
-------------------------------

A reviewer who had no part in the plan got the specification and the whole
plan of release 2 (the drawn signal path and the second sensing site) and
worked concrete cases through it by hand and in Python, without simulation.
Each finding was checked against the plan's own figures before the plan was
changed. RP2 and RP3 are covered with the second site's circuit and logic.
RP1 is covered with the site's model and the curvature term in vl.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RP1
     - A uniform two-point trim hides the shape of the force-mode gain g.
       With the site 40 C hotter than the macro the reading errs by
       g(T_macro) / g(T_site) - 1. ``force_drift`` of 4500146 gives g at tt
       of -0.62, -0.10, 0, -0.18 and -0.50 % at -40, 0, 27, 85 and 125 C,
       so the 40 C step reaches 0.52 % at the cold end and 0.33 % at the
       hot end, about 1.3 C with the site at 125 C and the macro at 85 C.
       A ratio of site and local counts leaves delta-VBE's own slope
       between the two temperatures (about 2 C).
     - serious
     - The site is read through its own trim. The bow of g is cut by a
       curvature term in vl until g(T + 40 C) / g(T) stays within 0.3 %
       over -40 to 125 C, with the local rows kept met. The vl network's
       segment lengths are constants of ``layout/snaptherm_refs.py``.
     - rows ``gain_step`` (the model's largest 40 C step of g, every
       corner), ``gain_step_transistors`` and ``gain_model_match``
       (``force_drift``'s own steps and the model's g against them),
       ``site_trim_error_hot`` and ``site_trim_error_cold`` (the site after
       its own trim with the macro up to 40 C cooler, eight samples at every
       corner), and ``site_model_match`` (``site_gradient`` against the
       model). The curvature term is a PTAT sink through rhigh on vl (design
       notes, Curvature of the force-mode gain)
   * - RP2
     - In alternate mode, site_sel changing on the edge that ends the local
       window with a grounded vptat_site drops vin within about 60 ns; ack
       never falls and the local conversion reads 0 as well.
     - serious
     - The counter changes site_sel only after the local ack has fallen, or
       at WINDOW + ACK_LIMIT, and GAP grows to 32 cycles.
     - ``counter_tb`` section ``site_stops`` (the oscillator stops 60 ns
       after site_sel rises, at 12, 19.3 and 35 MHz, and every local count
       must match the model), and the whole-sensor bench ``site_alternate``
       at tt with the site line grounded (rows
       ``alternate_dead_site_count``, ``alternate_local_after_dead_site``
       and ``alternate_local_frequency_shift``)
   * - RP3
     - An open site line holds its last voltage on the 2 pF at the macro
       for minutes, so the site repeats a valid-looking reading, and in
       alternate mode charge sharing walks it towards the local value.
     - serious
     - A bleed of a few nA, copied from the PTAT bias, pulls vptat_site
       towards avdd, so an open line reads outside every in-range count.
     - ``site_faults`` at every corner (row ``site_open_line``: the open
       line's frequency against force mode at 1.55 V), with RS3 on the
       time the bleed takes
   * - RP4
     - Two PTAT cores of 72 npn13G2 units add about 1,300 nodes to every
       whole-sensor deck; one such core made ``sense`` 22 % slower at tt
       (49 to 60 CPU-s), and two cores with three more analog
       configurations would not fit 150 CPU-minutes.
     - minor
     - The site is folded into short decks (sensing at the site inside
       ``sense``, the line faults in one short deck a corner, one
       alternate-mode pair at tt), the whole sensor uses KLU, and CI runs no
       more simulations than the machine has cores.
     - CI's wall and CPU time in the README, with the run that gave them.
       Not met: the clean-clone run of d15b38a took 264.4 CPU-minutes and
       49 minutes, and the budget stands in ``signoff/pending``

Review of the drawn signal path
-------------------------------

The drawn signal path (cf65b1a) was run from a clean clone, SIGNOFF PASS for
all five configurations in 1334 s of ``make test`` and 167.8 CPU-minutes, and
read as a designer reads it. Sensing runs outside CI at six temperatures and
at sf and fs agreed with the model within 0.03 % in frequency and 0.04 C in
the error after trim, and force points off the bench's grid lay within
0.07 % of span of ``force_lin``'s line. RF1 to RF4 are its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RF1
     - Every figure of the main configuration simulates the shortened
       netlists of ``scripts/reduce_extracted.py``, and their 0.04 %
       agreement with Magic's netlists on ``sense`` was measured once.
     - minor
     - ``make netlist_check`` runs ``sense`` at tt 27 C and ff_hot 125 C on
       both netlists and prints both frequencies and their difference. It
       is rerun whenever the shortening or a drawn cell changes.
     - ``make netlist_check``, outside CI, recorded in the design notes
       (Second sensing site)
   * - RF2
     - Magic's npn13G2 lines carry no selft=0, so the extracted units ran
       with self-heating on. Adding it made ``sense`` at tt 8.5 % cheaper
       and moved it by +0.02 %.
     - minor
     - The shortening writes selft=0 on every npn13G2 line that has no
       selft of its own, as the schematic does.
     - pytest (``tests/test_reduce_extracted.py``) and ``make
       netlist_check``
   * - RF3
     - ``layout/plot_osc.py`` drew the picture of every drawn cell.
     - minor
     - Renamed ``layout/plot_layout.py``.
     - ``make layout_png``
   * - RF4
     - ``make sim`` in a fresh clone stopped with "there is no file
       build/extracted/snaptherm_vi_reduced.spice": it built the counter but
       not the shortened netlists. ``make pull_sweep``, ``make
       supply_split`` and ``make crossings`` shared the cause, and CI missed
       it because ``make test`` built them first.
     - serious for a user
     - The shortened netlists are file targets of the layouts, schematics
       and the shortening, and every target that simulates depends on them.
       ``.ci/run`` runs ``make sim`` on its clean clone beside ``make test``.
     - ``.ci/run``
   * - RF5
     - Found later. On a 1 us supply ramp vcas led the core's current, and
       VCE reached 1.77 V (ss, 3.6 V, -40 C).
     - serious
     - 3.5 pF from vcas to vss (XCV).
     - ``startup`` (row ``bandgap_vce_ramp``); the crossings

Review of the second site's circuit and logic
---------------------------------------------

Before the second site was built, a reviewer who had no part in it got the
specification and a one-page plan of the change (the site cell and its four
lines, the 2 pF and the bleed at the macro, the second select pair and level
shifter, the counter's site and alternate modes, the faults and the planned
runs). The reviewer worked cases by hand, in Python and in small ngspice decks
of the kit's devices, without the project's circuits. RS1 to RS6 are the
findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - RS1
     - An alternate-mode conversion pair with the full 2000-cycle window
       needs about 325 us of simulated time, 20 to 26 CPU-minutes, and the
       grounded-line repeat adds most of that again, more than the CPU
       budget has left.
     - serious for the plan
     - The whole-sensor bench uses the counter built with WINDOW = 100, as
       every transistor conversion does, and runs the discarded first
       conversion and the end of the last gap on a 200 MHz reference. The
       full-window sequences run in the Icarus bench.
     - ``site_alternate`` (two runs of 13.9 us) and ``counter_tb``
   * - RS2
     - A change of the site pin at phase 1500 restarts the cycle with the
       window opening on the same edge as the step of vin, with no settling
       and no gate fall seen by the oscillator domain.
     - minor
     - None needed: the restarted conversion is discarded (count = 0) as a
       test_force change is, and the next one opens a whole cycle after the
       step. The host must expect one zero after it changes site, alternate
       or test_force, and the README says so.
     - ``counter_tb`` section ``site_pin`` (changes at 41 us into the
       window, 8 cycles into the gap, 2.5 cycles before the end of the
       cycle and 0.25 us into the window)
   * - RS3
     - The bleed (5.4 to 8.3 nA) charges the 2.25 pF at 2.2 to 3.7 mV/us,
       so an open line takes up to 290 us to leave the in-range readings
       from its last voltage, and up to 650 us after power-up.
     - minor
     - The plan's 2 pF and few nA are kept, since a larger bleed adds its
       offset to every site reading. The README states that an open line
       leaves the in-range readings within about 0.7 ms. ``site_faults`` shows the settled state from
       the operating point with the line open.
     - ``site_faults`` (row ``site_open_line``); the latency is an estimate
       from the bleed current and is not simulated
   * - RS4
     - With vptat_site at avdd the V-to-I converter's current is about
       1.7 V / 20 kOhm at ss and 3.0 V, about 2710 counts, below the
       3240 counts that an ff part reads at 125 C with mismatch. A single
       raw-count threshold cannot flag an open line on every part.
     - minor
     - The open line is judged against the in-range ceiling of the same
       part: force mode at 1.55 V at the same corner. The host flags a
       reading above its trimmed range, which an open line exceeds by 13
       % (ss_cold) to 31 % (tt) in frequency.
     - ``site_faults`` (row ``site_open_line``, at least 5 %)
   * - RS5
     - Two integer counts of the same frequency can differ by one count on
       phase alone, so "within 1 count" of the steady count can pass a
       deficit of nearly two counts or fail a deficit of 0.6.
     - minor
     - ``site_alternate`` also compares the mean frequency over the local
       window of the two runs, free of quantisation.
     - row ``alternate_local_frequency_shift`` (within 0.1 %, a deficit of
       0.1 count)
   * - RS6
     - With the macro at 125 C and the site 40 C hotter, the site runs at
       165 C, outside the specification's range.
     - minor
     - The site's range is -40 to 125 C at the site itself, and the warm
       run puts the macro at 85 C and the site at 125 C.
     - ``site_gradient`` (row ``site_hot_frequency``)
