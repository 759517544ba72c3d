Design notes
============

Failures met while building the first cut, with their cause and fix. Each
names the run that showed it. All runs are schematic simulations.

Bandgap
-------

- Q1 had 0.26 V of VCE at 125 C (temperature sweep of the block at tt). The
  bottom cascodes (0.6/3 um on a 2.25 V bias) needed a large VGS that grew
  with temperature. We made them 1/2 um, which keeps c1 between 0.79 and
  1.00 V.
- After the cascode bias was raised, the top collectors reached 1.57 V at
  125 C, above the 1.5 V we allow. The top cascodes were too wide. At 2.5/1 um
  the worst collector is 1.46 V (``bandgap_op`` at ff_hot).
- The supply ramp stopped with "timestep too small" inside the npn13G2 that
  forms vl. The self-heating node stalls at zero current, so every npn13G2
  runs with ``selft=0``. Self-heating at about 7 uW is under 0.1 K.
- A strong start-up injector (1/1 um) slammed the loop and drove Q1 hard at
  -40 C on the fast ramp. It is now 0.5/12 um and injects a few uA.
- On the 1 ms ramp the core crawled at nA level at ff_hot, -40 C, because the
  start-up detector on the reference gate turned injection off as soon as the
  injection itself lifted that gate. The detector is now a 1/20 copy of the
  reference (0.5/5 um).
- The start-up loop chattered with a 5 to 10 us period on slow ramps while the
  supply was too low to hold the core, and the simulator failed at corners
  that moved with every small change. A 0.34 pF cap_cmim from avdd to the
  start-up node is now the loop's dominant pole. The core starts at about
  2.0 V of supply at ss_cold, -40 C. ``bandgap_startup`` passes at every
  corner and both temperatures with a 0.2 us step on the 1 ms ramp; a 2 us
  step still fails at ss_cold, -40 C, so the bench keeps 0.2 us.
- The start-up pull-up drew 92 nA after start at ff, -40 C. At 0.5/80 um it
  draws 57 nA worst case.
- vh moved 0.22 % from 3.0 to 3.6 V at ff, 125 C, because the cascode-bias
  replica sat on vh's branch and its PMOS pair ran out of headroom at 3.0 V.
  The replica now has a 5 uA branch of its own and vh moves 0.003 %.
- ibias_op came out 3.6 % high with the sink drains at 1.2 V against a 0.82 V
  reference. Low W/L output cascodes bring the sink drains near the reference
  VGS. The error is now 2 %.
- vh cannot sit at 1.08 V and stay flat with this kit. The flat point is
  1.045 V (R_H = 31.7 kOhm at 10 uA); at 1.089 V vh rose 24 mV over the
  temperature range. vh is kept at its flat point, which narrows the ramp
  window to 0.464 V. The whole sensor still runs at 19.1 MHz at tt
  (``sense``), because kickback and the comparator delay shift both
  thresholds outward.
- A ``meas`` result named ``vptat`` shadowed the node ``v(vptat)`` in later
  runs of a loop, so some sweep points read as not started. Bench nodes now
  carry other names.

V-to-I converter and level shifters
-----------------------------------

- The mirror outputs gave 12.5 uA instead of 50 uA (operating point at tt).
  The cascode-bias PMOS diode had its bulk on its own drain, which
  forward-biased the n-well to avdd. The bulk is now on avdd and the output
  mirrors keep 0.37 V (ss_cold) to 0.48 V (ff_hot) of VSD.
- R measured 19.4 kOhm with l = 150 um. The rppd model adds 17.5 Ohm per head
  and its sheet is 259 Ohm/sq, so l is 154.5 um for 20.0 kOhm.
- ``vi_loop`` printed nothing on its first run. Vectors made by ``let`` live
  in the current plot, which each new analysis replaces, so results now pass
  between analyses in ``set`` variables.
- With test_force tied to a slowly rising dvdd, force_hv flips at
  dvdd = 0.58 V at ff_hot (0.71 V at tt, 0.80 V at ss_cold). A weaker dvdd
  detector did not move the ff_hot point, because the input NMOS already
  overpowers the weak pull-up there. This is still open. With test_force low,
  force_hv stays below 20 mV in every supply order (``sequencing``).
- The mirror ratio is 1 % low (49.5 uA for 50 uA at tt) because the follower
  load diode sits at about 0.93 V of VSD and the outputs at about 0.4 V. It
  is a gain error only and is left.

Oscillator core
---------------

- The first comparator took 3.2 ns at 24 mV/ns with a first-stage gain of
  about 2 (``comparator`` at tt). Its input pair had its body on avdd. The
  pair now sits in its own well with its body on the tail, at 20/0.5 um, into
  13.7 kOhm loads.
- At ff_hot the delay at 12 mV/ns was 7.3 ns and off the a/slope + b line.
  The second pair ran in triode, because with its body on its source the tail
  sat only 0.13 V above the mirror load's gate. The second pair's body is now
  on avdd with a 2/1 um mirror load and a 4/1 um common-source stage. The fit
  residual is under 0.03 ns at tt and ff_hot.
- The core alone had no DC solution in ``osc_core``, where ideal current
  sources drive steering nodes with no DC path. That bench ramps every source
  from zero over 20 ns and starts with ``uic``. The whole sensor starts from a
  supply ramp and needs neither.
- Without Rs the core's force linearity was 1.35 % of span at 16.4 MHz
  (``osc_core`` at tt, Rs shorted). The loop delay is about 12 ns per period,
  of which a fixed part near 7 ns does not scale with 1/I. An rppd resistor
  of about 940 Ohm in series with the ramp capacitor shortens every period by
  4 Rs C whatever the current and brings linearity to 0.11 % at tt.

Whole sensor
------------

- Force-mode drift was 2.69 % at tt (``force_drift``), against the
  specification's 2 %. The frequency fell 2.1 % from 27 to 125 C, because the
  vl slope of +87 uV/K only tracked rppd's TC and left the rise of the loop
  delay with temperature uncompensated. We raised the PTAT share of vl (XRS
  from 139.3 to 156 um, with XRA and XRB restoring 0.581 V at 27 C), which
  gives +162 uV/K and 1.27 % at tt, 1.01 % at ss_cold and 1.62 % at ff_hot.
  What remains is mostly supply dependence of the core's fixed delays (up to
  1.1 % from 3.0 to 3.6 V at ff_hot) and a bow of about 0.5 % at the ends of
  the temperature range. The 1 % stretch row is still missed.
- ``force_drift`` first swept the supply through fixed levels and never
  used the corner's own supply, so the sign-off runner refused it. It now
  starts at the corner's supply and steps to the other two of 3.0, 3.3 and
  3.6 V, with one ngspice process per temperature.
- Force linearity read 1.01 % at ss_cold in the first full run. The bench
  timed its first step while the chain was still starting (3.8 us at ss_cold)
  and its 0.8 V window ran into the next step at 13 MHz. The steps now start
  after 5.5 us and ten periods are timed in each, which gives 0.75 % at
  ss_cold.

Block benches and mismatch
--------------------------

- The comparator decks first failed with "unknown subckt
  snaptherm_osc_bias". The sign-off pulls in a cell's file only when the cell
  itself is instantiated, so ``comparator`` and ``comparator_offset`` keep an
  unpowered ``snaptherm_osc`` instance.
- In the plain decks ``v(x$s.rh)`` read as ``v(x)``, because ngspice takes
  ``$s.rh`` as one variable name. ``v(xs{$s}.rh)`` works.
- The first offset-drift figure removed the trim line from the offsets
  alone and missed the curvature that a linear drift gives in a frequency
  proportional to T over the window. Each shift is now scaled by the absolute
  temperature before the 30/110 C line is removed (worst 0.043 to 0.084 C).
- ``--samples 8`` on ``bandgap_op`` ran only the nominal case until the rows
  with ``samples`` existed, since only those rows are sampled.
- Every device type draws mismatch in these runs (``mismatch_devices``,
  eight samples): sg13_hv NMOS and PMOS pairs 9.1 and 8.5 mV sigma at 1/1 um,
  rppd 0.98 % at 1/10 um, cap_cmim 0.19 % at 10/10 um, unit npn13G2 6.0 mV at
  tt.
- vptat spreads 6.8 % sigma with mismatch (``bandgap_op``, eight samples),
  not the 4 % of a single delta-VBE pair, because the stacked core has two
  pairs. Sample 2 is 13.7 % high, which puts vptat near 1.51 V at 125 C,
  above the 1.4 V top of the force range. ``vi_loop`` now also runs the
  loop at 1.55 V and compares the slope of ich from 1.4 to 1.55 V with the
  slope from 1.0 to 1.4 V at 0.3 V below nominal supply, with the load
  scaled to hold the pin near 1 V. At 125 C the slope is 2.3 % (ss), 3.4 %
  (ff) and 2.3 % (tt) lower, with no sign of a cliff, and the phase
  margin is 75.6 deg or more (rows ``vi_phase_margin_high_input`` and
  ``vi_high_input_slope``, ``signoff sim`` at each corner). At -40 C on ss
  the slope falls by 12.7 %, so the converter nears its headroom there, but
  vptat is near 0.8 V when cold and force mode stops at 1.4 V. The bench
  also shows the slope falling smoothly by about 2 % per 0.4 V over the
  whole range, more than ``force_lin`` shows for the whole sensor; the
  model's trim rows must take the converter's curvature from the whole
  sensor, not from this bench.
- With mismatch the span of vh over temperature reaches 21 to 25 mV against
  1.6 mV nominal. The tilt is mostly linear, and the two-point trim removes
  it.

Core supply
-----------

- The sensing frequency fell 0.84 % from 3.3 to 3.0 V at 125 C, tt
  (``sense``). A run with each block on its own supply
  (``benches/explore/supply_split.sp``, ``make supply_split``) put all of it
  in the oscillator core. In the core alone the turnaround of the ramp came
  64 to 69 ps later per end at 3.0 V. Moving only the latch and drivers to a
  fixed supply left -0.57 %, and upsizing them fourfold left -0.47 %,
  because the comparators' gain stages and output inverters sit on the same
  supply and their edges set the latch's timing. We now run the whole core
  from vreg, 2.72 V from a low-dropout regulator (``snaptherm_reg``) that
  takes vh as its reference. The shift is 0.03 to 0.04 % at tt, ss and ff,
  -40 and 125 C (``supply_sense``).
- The first regulator mirrored the pass current from a diode fed by a
  low-gain amplifier. It moved vreg 19 mV per 0.3 V of supply, because the
  pass device's output conductance was left to a loop gain of about 50. The
  NMOS-input amplifier with a PMOS load on avdd (finding VR1 of the design
  review) holds it within 0.5 mV.
- With a 1.5 pF Miller capacitor the regulator had 53 deg of phase margin at
  100 uA and -40 C at ff (``reg_loop``). 2.5 pF gives at least 64 deg.
- The dummy-node follower sinks and sources the steered current in turn, so
  vreg carries a 45 mV triangle at the oscillator frequency. With that
  follower on avdd the ripple was 24 mV, but the core would need a second
  supply pin. The frequency moved the same 0.02 to 0.03 % for a 0.3 V supply
  step either way, so the core keeps one supply pin.
- With vh from the bandgap in ``reg_loop``, the highest vh of the mismatch
  spread sets vreg near 2.85 V, and at 3.0 V and 400 uA the 40 um pass
  device left saturation. The change of vreg from 3.3 to 3.0 V reached
  4.7 mV at ff_hot in sample 2 (row ``reg_line_mismatch``, at most 3 mV),
  and 6.6 mV at ss_cold with vh at 1.114 V (about +3 sigma), where the
  loop's crossover at 400 uA fell to 0.12 MHz. The pass device is now
  120 um wide. The row gives at most 1.08 mV at tt, ss_cold and ff_hot,
  +3 sigma gives 0.99 and 1.93 mV, vreg stays at 2.72 V, and the phase
  margin is at least 67.9 deg (``signoff sim ... reg_loop --samples 8`` at
  each corner). ``sense`` at tt moved from 19.50515 to 19.50546 MHz.
- ``reg_loop``'s inductor break left the loop open in ngspice's transient
  fallback for the operating point, which Newton's method needs at ss and
  -40 C with mismatch. vreg then sat near avdd. The loop is now closed at
  the sense pin and its gain is taken from Middlebrook's double injection.
  At tt it gives 65.86 deg against 65.35 deg from the inductor break, on
  the 40 um pass device.
- With the wide pass device ``reg_line`` fell to tens of uV, which the
  sign-off read as a figure missing its unit's prefix; the bench lists
  ``line_mv`` and ``line_low_400_mv`` as printed.

Drawn oscillator core
---------------------

The core is 6647 um2 with 204 fF of extracted wiring. The ramp carries 20 fF
against the 50 fF estimate. osc_core gives 19.24, 18.26 and 20.07 MHz on the
extracted netlist at tt, ss_cold and ff_hot (``signoff run
signoff/snaptherm_osc.toml``). Before the n-well rings were closed the core
was 5983 um2 with 190 fF, and gave 19.33, 18.34 and 20.19 MHz, against
19.32, 18.32 and 20.18 MHz on the schematic.

- A one-cut via stack from Metal1 to Metal3 leaves 0.058 um2 of Metal2,
  under the 0.144 um2 minimum (M2.d). Every stack now gets a 0.3 by 0.5 um
  patch on each middle layer.
- Four ptap1 strips left a 0.04 um Metal1 notch at the ring corners (M1.b).
  A continuous Metal1 ring is drawn over the tap metal.
- The first LVS found three extra nets. The qb track spanned only the drivers,
  and the nb2 wire stopped beside the follower's gate via. Both were extended.
- Thick-oxide boxes came within 0.27 um of the side substrate taps (TGO.b),
  a side tap strip ran into a comparator ring's tap (Cnt.b), and two via
  patches came too close to neighbouring wires (M3.b, M2.b). The taps were
  moved to the block edges, the strip ends 1.5 um short of the ring, and the
  patches and one track were moved.
- Once the whole sensor simulated the extracted core, the comparator
  benches lost their subcircuits, because the core is drawn flat and its
  extracted netlist holds only transistors. The comparator, its bias and the
  latch gate are now cells of their own in ``signoff/snaptherm.toml``, taken
  from the core's schematic, so those benches still judge the schematic
  comparator while every whole-sensor bench runs the drawn core.
- The extracted core's nets inside the comparators and latch carry flat
  names (xcmph_a1 for xcmph.a1). The settled start's guesses for those nets
  were renamed to match. With the old names many operating points of
  ``force_drift`` needed gmin stepping and some failed.
- Inside the whole sensor the extracted core reads 19.493 MHz at tt against
  19.509 MHz for the schematic (``sense``, -0.08 %), and ``force_drift``
  gives 0.81 and 1.16 % at tt and ff_hot against 0.80 and 1.17 % (``signoff
  run`` of the whole sensor, 2 pF on vl). The wiring moves the frequency by
  far less than the corners do, so Rs, C and vl's slope were kept as they
  were. The 8 pF vl capacitor later moved ``sense`` to 19.539 MHz at tt.
- The force-mode drift then stood at 0.79 % at tt and 1.16 % at ff_hot,
  against the 1 % stretch row, with the 125 C points lowest: a tilt of the
  frequency over temperature that vl's slope sets. Rs went from 156 to
  160.05 um (about +1 kOhm) and Ra from 875 to 860.2 um to hold vl at 27 C.
  vl's slope rose from 162 to 179 uV/K and vl fell by 0.9 mV at tt
  (``bandgap_op``). ``force_drift`` now gives 0.70 % at tt, 0.84 % at
  ss_cold and 0.83 % at ff_hot (``signoff sim ... force_drift`` at each corner); a first step
  of two thirds the size gave 0.94 % at ff_hot.
- Every PMOS well is now enclosed by a closed ntap1 ring on its own net. The
  input pairs' wells are on their tails, and the second stage and the latch
  row are on avdd. The ntap1 PCell draws nBuLay, so a comparator's tail and
  avdd rings keep 3.2 um of PWell between them (NBL.c), and the substrate
  rings keep 0.5 um from them (NBL.f). Each comparator grew from 26.4 by
  30.1 um to 28.3 by 34.1 um. The rings cost 0.5 % of frequency at every
  corner (osc_core 19.33 to 19.24 MHz at tt, ``sense`` 19.505 to
  19.413 MHz), with 1 to 2 fF more on each tail, on q and qb, and on set
  and a1.
- The first DRC of the rings found 0.21 um between a ring's Metal1 and the
  Metal1 that joins XM3's gate bars, where M1.e asks 0.22 um along a run of
  more than 1 um. The ring's inner edge was moved 0.05 um down.
- With the inp track 0.55 um above inn, the ramp track came 0.2 um from the
  vh label pad at the comparator's edge (M2.b). The inp track now runs
  0.6 um above inn.
- The latch's gate columns first changed to Metal2 0.5 um above the set and
  reset track. That left 0.1 um to the Metal2 patch of the track's via
  stack, which is on the same net, and M2.b counts that as a notch. The
  columns now change layer at the track itself.

Settled start of the whole-sensor benches
-----------------------------------------

``sense``, ``supply_sense``, ``force_drift``, ``supply`` and ``force_lin``
start from the settled operating point: the supplies stand at their value from the start,
the latch is held charging and the ramp at 0.8 V by ``.ic``, and each supply
point gets an operating point of its own. ``conversion`` and ``sweep`` keep
the supply ramp, because the counter discards the first conversion after
reset and 12 us are simulated either way, and ``startup`` judges the ramp
itself.

- The operating point did not converge at 0 C and below on tt, or at 27 C
  and below on ss, and the benches fell back on ngspice's transient
  operating point, which took 160 to 200 CPU-seconds, ignored the ``.ic``
  or ended in NaN. The bandgap alone converged with a guess on its core
  nodes, but with the other blocks present every stepping method folded
  back on it. A split of the sensor into blocks with ideal stand-ins found
  no single block at fault. ``benches/settled_start.inc`` now gives every
  node a starting guess near -20 C, interpolated from solved operating
  points at tt, -40 and 27 C, with supply-following nodes as offsets from
  the supply and the V-to-I nodes moved to force mode by a parameter. The
  operating point then takes 150 to 1400 iterations and under 3 CPU-seconds
  at tt, ss and ff from -40 to 125 C, 3.0 to 3.6 V, in both modes, except
  ss at -40 C: at 3.3 V in force mode and at 3.3 and 3.6 V in normal mode
  it still falls back, at about 210 CPU-seconds a point, in one
  ``force_drift`` and one ``supply_sense`` run. The fallback reaches the
  same operating point with the oscillator already running, so only the
  time is lost.
- On the extracted core ngspice's own fallback (100 ns steps for 10 us)
  stopped with a time step too small at ss, -40 C and 3.3 V, in both modes.
  The decks now set it to 0.5 ns steps for 6 us after a 1 us supply ramp
  (``optran``), used only where Newton's method fails. With 2 ns steps, at
  that point in force mode, eight periods read 492.7671 ns after the 6 us
  fallback and 492.7670 ns after a 10 us one. After vl's slope was
  steepened the 2 ns fallback itself failed at ss, -40 C and 3.6 V in normal
  mode, while 1 ns and 0.5 ns steps passed there with periods 76 ppm apart
  (641.598 and 641.549 ns).
- ``conversion`` at tt on the extracted core took 618 CPU-seconds at
  reltol = 1e-4 and 339 at 1e-3, with counts of 96 and 97 and oscillator
  frequencies of 19.471 and 19.497 MHz (0.13 % apart). The count rows need
  about one count in a hundred, so the conversions and ``sweep`` now run at
  1e-3. ``startup`` at 1e-3 stopped with a time step too small in the
  bandgap's Q1 at 1.33 us, so it stays at 1e-4.
- At ss, -40 C and 3.6 V in force mode the settled start ran 0.47 % slower
  than at 3.3 V, against about 0.03 % at every other temperature. A run
  from the supply ramp settled to the same period after about 9 us, so the
  state was real. Node averages showed vptat pulled from 0.77 V to 0.99 V,
  next to the 1.0 V force input: force_hv_n sat at avdd in force mode, so
  the vptat switch was on and loaded the force pin through its 1 kOhm. The
  dvdd detector of the level-up shifter had tripped. Its NMOS (1/4 um, gate
  at dvdd) lost to its pull-up PMOS (0.3/20 um, gate at vss) at 1.08 V of
  dvdd and 3.6 V of avdd on ss at -40 C, and the keeper then held reset_n
  low while test_force held set_n low. The crossing runs had not covered
  slow and cold at high supply. The NMOS is now 4/1 um and the PMOS
  0.3/40 um. ``sequencing`` has a case in force mode at 3.6 V, and the
  project row ``force_hv_n_in_force_mode`` holds force_hv_n under 0.3 V at
  -40, 27 and 125 C at every corner; it read 3.6 V at ss, -40 C before the
  fix and under 1 uV after.
- From the held start the period settles with a time constant of about
  0.25 us, from 150 ppm high: the ripple on vh and vl builds up through
  their filters. Eight periods from 0.3 us read 40 to 80 ppm high, the same
  at every supply point, against periods that scatter by 1 to 13 ppm over
  six-period averages.
- Settled against ramped, at tt (``signoff sim ... --corner tt``):
  ``sense`` 19.50846 against 19.50904 MHz (-0.003 %), ``supply`` 0.681540
  against 0.681541 mA, ``force_drift`` at 27 C 19.49000 against 19.49227 MHz
  at 3.3 V (-0.012 %) and at 125 C 19.33675 against 19.33754 MHz
  (-0.004 %). At ss_cold and ff_hot ``sense`` reads 16.3728 and 23.503 MHz
  against 16.3739 and 23.504 MHz. ``force_drift`` gives 0.80, 1.00 and
  1.17 % at tt, ss_cold and ff_hot against 0.81, 1.00 and 1.18 % ramped.
- The ss, -40 C point at 3.6 V in force mode reads 0.38 % below the one at
  3.3 V in both the ramped and the settled run, so it is not a settling
  artefact; its cause is not found yet.

The rows ``sense_supply_shift``, ``reg_phase_margin``, ``reg_line`` and
``reg_level`` were named in the review table and the README but never reached
``signoff/snaptherm.toml``, so ``reg_loop`` and ``supply_sense`` ran in no
sign-off and the CI run of commit 888930f judged neither. The rows are now in
the configuration, and the clean-clone run of commit 35880df judged them.

``osc_core`` runs eight cores for 620 ns. Its maximum step went from 20 to
50 ps; on the schematic the frequency moved from 18.3188 to 18.3200 MHz at
ss_cold and the linearity from 0.4858 to 0.4854 % at ff_hot
(``signoff sim signoff/snaptherm.toml osc_core``).

The eight cores of ``osc_core`` shared one matrix and every time step of
all eight: on the extracted core the bench took 11.6 CPU-minutes at tt. It
now runs one core at a time (``alterparam`` and ``reset``), each for about
seven of its own periods (60 ns + 420 ns / V), and takes 3.0 CPU-minutes
with the same figures to four digits (19.336 MHz, 0.077 % of span;
``signoff sim signoff/snaptherm_osc.toml osc_core --corner tt``, extracted
core). The core's rows now live in ``signoff/snaptherm_osc.toml`` only, so
the whole-sensor configuration no longer runs the bench a second time.

``force_lin`` now starts settled in force mode at 0.7 V and holds each step
for 1.5 us from time zero, so it simulates 12 us in place of 16 us. At tt on
the extracted core it gives the same figures as the run from the supply ramp
(13.662 against 13.662 MHz at 0.7 V, 0.1276 against 0.1299 % of span, and a
crossing window change of 0.1681 against 0.1704 %). ``startup`` stops at 8 us
in place of 12 us and reads vreg from 6 to 8 us. At tt on the extracted core
both lengths give 3.0929 us, and vreg from 2.7002 to 2.7424 V.

Crossing window
---------------

``force_lin`` records the ramp and both thresholds, and ``measure.py``
takes vh at the ramp's up-crossings and vl at its down-crossings over each
step. At tt on the schematic the window at the crossings is 468.7 mV at
0.7 V force and 469.9 mV at 1.4 V, against a DC window of 464.5 mV, so it
grows by 0.24 % of the window over the force range (row
``crossing_window``, at most 0.1 %). vh at its crossings moves by 0.23 mV
only; vl moves by 1.0 mV, and its ripple grows from 2.9 to 6.8 mV peak to
peak with frequency, because the ramp overshoots vl by the comparator delay
times the slope and the lower comparator's input pair kicks vl by more each
turn.

- A 6 pF vl capacitor in place of 2 pF cut the ripple to 1.3 to 2.5 mV and
  the change to 0.10 % over 0.8 to 1.4 V, but vl's time constant grew to
  0.66 us and vl was still 1.1 mV off at the first step, 4.5 us after the
  ramp (0.35 % over all steps).
- A four times lower divider impedance at 2 pF (eight PMOS units, Rs, Ra
  and Rb four times as wide, four npn units) left the ripple nearly as it
  was (2.5 to 6.0 mV) and gave 0.23 %, because at 14 to 27 MHz the 2 pF
  already holds vl against the kick. It also moved vl by 1.9 mV and its
  slope by 6.5 uV/K.
- Once ``force_lin`` started settled, vl's time constant no longer
  mattered to the bench, and at start-up the oscillator settles sooner with
  a smoother vl. An 8 pF capacitor (73 by 73 um) at the original divider
  gives a change of 0.030 % at tt and 0.021 % at ff_hot on the extracted
  core, with a force linearity of 0.092 and 0.356 % of span. The sensing
  frequency moves up by 0.23 % at tt, because the window that the core sees
  narrows by 1 mV. vl's time constant is now about 0.9 us, and ``startup``
  reads 1.60 us at tt against 3.09 us at 2 pF.

Counter in the whole-sensor benches
-----------------------------------

- The count came out wrong at transient steps of 0.3 ns or more with an
  adc_bridge band between in_low and in_high. Inside the band the bridge
  gives X, and Icarus counts X to 1 as an edge. The bridges now use one
  threshold (0.6 V).
- A d_cosim model whose vvp file cannot be opened only warns about
  mismatched port counts and the simulation goes on. The conversion bench
  therefore gives no count unless done has pulsed.
- The first clean-clone CI run lost the count of ``sweep`` at ss_cold,
  -40 C. A frequency measure over 100 periods from 5 us ran past the end of
  the run at 12 MHz, and its failure stopped the deck before the count was
  printed. It now times 50 periods.
- d_cosim does not restart Icarus when a second transient runs in the same
  ngspice session, so its outputs stay at zero. ``sweep`` runs each
  temperature in an ngspice process of its own.
- The conversions now start from the settled operating point, release reset
  at 75 ns and stop at 11.85 us, after the second done. At ss_cold this took
  the conversion from 479 to 292 CPU-seconds with the same count (61) and
  osc within 0.07 %. At tt it saved nothing (379 to 384 against 329 to 383
  CPU-seconds on a busy machine, count 96), because the settled oscillator
  runs through the whole discarded first frame, where the ramped one only
  started 1.5 us in (``signoff sim benches/explore/explore.toml conversion``).
- The counter discards its first conversion after reset, and that
  conversion cost half of every run. The bench now clocks the first
  conversion's window at 200 MHz (118 edges to 585 ns) and returns to
  20 MHz for its gap, which the oscillator domain must see low to clear the
  count, and for the counted conversion, whose done comes at 7.19 us. At tt
  the conversion took 225 CPU-seconds against 379 to 384 (count 96, osc
  19.417 MHz), and at ss_cold 180 against 292 (count 61, osc 12.395 MHz),
  on the extracted core with the closed n-well rings.

Model bench
-----------

- A first model fed the drawn core alone from ideal currents, with vh and
  vl through 35 and 110 kOhm and their decoupling, for 250 ns. It read
  50.77 ns at tt, 27 C, against 51.27 ns in the whole sensor (1.0 %). vl
  sat 2.5 mV above its crossing value in the sensor, because its 0.9 us
  filter had not settled. The core runs now use the sensor's own bandgap,
  V-to-I converter and regulator, started from the block runs' own
  operating point at the same temperature, and time the second period: 51.26
  against 51.27 ns, and the crossing thresholds within 0.03 mV.
- ngspice's temperature sweep moved vptat by up to 1.5 % from operating
  points solved at the same temperature after its first point, and a supply
  sweep by 0.06 %. The block runs take one operating point each.
- With the comparator in the block deck, held at balance for its noise, every
  operating point needed ngspice's transient fallback (35 s for the deck).
  The comparator has a deck of its own, with inp 20 mV above inn so that its
  later stages rest at a rail, and the block deck needs one fallback (10 s).
- Figures echoed from a loop lost their line when ngspice's notes on stderr
  came between, so the bench keeps stderr in a file of its own.
- Mismatch is drawn in the order of the instances, so a block deck and a
  core deck draw different samples unless their instances come in the same
  order. The block deck instantiates the bandgap, V-to-I converter, level-up
  shifter and regulator in the order of ``circuits/snaptherm.spice``, and
  the core runs use that file itself.
- At reltol = 1e-3 the core run stopped with a time step too small in the
  bandgap's Q1 at 38 ns, so the model's runs keep the sign-off's 1e-4.
- Block runs at 3.0 and 3.6 V, solved from the 3.3 V run's starting guess,
  failed in one ff_hot sample, where even ngspice's transient fallback lost
  its time step in Q1. A slow transient of the supply from the 3.3 V point
  left vl 0.1 mV short of its operating point after 1.2 us (its 0.9 us
  filter), which doubled the model's supply term to 0.30 C at tt. The ends of
  the supply now start from the 3.3 V point with every node that the
  sensor's settled start writes in terms of the supply moved by the step,
  and agree with operating points solved on their own within 2 uV.
- Operating points in force mode, solved from the sensing mode's guess,
  failed in one tt sample (CI run of commit ad908f9). The V-to-I transfer is
  now read from a transient that switches to force mode and steps the force
  pin, and the forced core run starts from its last point.
- In the fixed-delay variant of the cold-error split, t0 set to zero
  raised the frequency at 125 C on ff by 30 %, past the counter's 4095. The
  variant now makes t0 scale with 1 / Icmp from its 27 C value, so the 27 C
  period stays.

CPU time
--------

- The CI run of commit ad908f9 took 38.5 minutes and 231.8 CPU-minutes.
  ``sweep`` and ``force_drift`` ran their temperatures side by side, so the
  load reached 24 on 8 cores. Runs that take about 65 CPU-seconds alone
  (``sense`` at tt) took 385 to 484 s there, and the CPU time grew with the
  load. Both now run one temperature at a time.
- With both benches on one core each, the 200 MHz first window in the
  conversions and the model's fixes, the clean-clone CI run of commit
  35460a5 took 26 min 4 s and 164.0 CPU-minutes on 8 cores, with the load
  near 8, the run of e89f099 24 min 6 s and 152.0, and the run of f6f1fda
  23 min 39 s and 152.4. That is still over
  the 150 CPU-minutes that a 2-core machine allows; the item stands in
  ``signoff/pending`` with the costliest benches.
- The two transient fallbacks for the operating point at ss and -40 C cost
  about 290 s in each of ``supply_sense`` and ``force_drift``. A 1 ns step in
  place of 0.5 ns took those runs from 399 to 357 s and from 365 to 363 s
  (``signoff sim ... --corner ss_cold``, shift 0.1512 against 0.1565 %),
  because the oscillator's edges, not the maximum step, set the time steps.
  The step stays at 0.5 ns; better starting guesses at -40 C are the way to
  drop the fallbacks.

- The transient fallback did not give a settled operating point. At ss,
  -40 C and 3.3 V in force mode the frequency after the fallback read
  16.159 MHz at 0.3 us and fell to 16.137 MHz after 4 us, so the points at
  3.3 and 3.6 V of ``force_drift`` and ``supply_sense`` read up to 0.14 %
  high there, and ``sense_supply_shift`` printed 0.156 % where the settled
  shift is near 0.06 %. Only 3.0 V converges from the settled start at ss
  and -40 C. Both benches now solve the operating point at 3.0 V and step
  avdd to 3.3 and 3.6 V within one run (50 ns edges, eight periods after
  0.25 us). The step kicks the start-up node ``st`` through its 0.34 pF
  capacitor to 83 mV, and it decays over microseconds, so a stepped point
  reads about 0.04 % above one started from its own operating point at tt
  and -40 C (shift 0.062 % against 0.026 %, force-mode point at 3.3 V
  19.2835 against 19.2759 MHz). The error is smaller than the fallback's and
  on the pessimistic side of the supply rows. ``force_drift`` at ss_cold
  went from 710 to 349 CPU-seconds, with the drift 0.834 % against 0.804 %,
  and at tt 0.693 % against 0.658 % (``signoff sim`` of each corner).
  ``.option reltol=1e-3`` made the fallback itself fail, and ``rshunt`` of
  1 TOhm did not help Newton's method.
- ``force_lin`` settles each force step for 0.3 us instead of 0.5 us and
  measures eight periods instead of ten, in steps of 1.15 us. At ss_cold the
  linearity read 0.5972 % against 0.5978 % and the crossing window 0.026 %
  against 0.031 %, at tt 0.114 % against 0.116 %, and the run took 265 and
  307 CPU-seconds against about 394 on average before.

The clean-clone CI run of commit f60bf33 ended SIGNOFF FAIL on one error:
``supply_sense``, which now steps avdd through 3.0, 3.3 and 3.6 V within its
run, no longer uses {vdd}, so signoff could not tell that each corner's
figure was its own. Row ``sense_supply_shift`` now says so in its reason.

Counter
-------

- With only ``set_max_delay -from`` on ``test_force`` and ``test_clkout``,
  OpenSTA's ``check_setup`` listed the first synchroniser flip-flops as
  unconstrained endpoints, because an input with no input delay carries no
  clocked arrival. Each asynchronous input now has an input delay of 0
  against its destination clock, a ``set_max_delay -ignore_clock_latency``
  of one destination period and no hold check.
- At a placement density of 0.6 and 35 % utilisation the detailed router
  started from 168 violations and the flow took 104 CPU-seconds. At 0.45 and
  30 % it starts from 68 and takes about 82, for 13 % more die area. Both
  routed clean.
- The flow's KLayout DRC (``make drc`` in the flow, not part of the bench)
  reports 15 errors on the routed counter, all of them density rules over
  the whole block (Activ and GatPoly fill, Metal1 to Metal5 and the top
  metals), since the block has no metal fill. ``route_violations`` counts the
  detailed router's DRC and the antenna check, and density is left to the
  fill of the chip that takes the macro.
- A 3 MHz oscillator does not always read 0. The 12-cycle ack rule passes
  when the first oscillator edge comes within 0.65 of a period of the
  gate's rise, and the count is then exact (299 in 100 us). The counter
  bench accepts 0 or exactly the model's count at 3 MHz and requires 0 at
  1.5 MHz, which agrees with ``snaptherm/counts.py`` (every phase valid
  above 3.64 MHz, none below 1.82 MHz). No torn count was seen.

High-voltage gates
------------------

- The gate-voltage listing (``make hv_gates``, ff at 3.6 V, 125 and -40 C,
  every block on its schematic) found the level-up shifter's input devices
  XMN1 and XMN2 drawn at 0.45 um for drive at 1.08 V of dvdd. Their gates see
  only dvdd, but their drains swing to avdd, so each saw 3.6 V from gate to
  drain below the rated 0.6 um. They are now 13.4/0.6 um, the same W/L, and
  ``sequencing`` at ss_cold and ff_hot met every row afterwards
  (``force_hv_dvdd_first`` 0.016 V at ss_cold).
- On a test_force edge the node of the shifter's latch that is released
  (reset_n on entering force mode, set_n on leaving it) is kicked about
  0.3 V below ground for under a nanosecond before the weak pull-up takes
  it, so the pull-ups and output drivers see up to 3.98 V (ff, -40 C). The
  kick is read from the waveforms as coupling from the input devices' falling
  gates and was not tested on its own. It stays, and the datasheet lists it.
- After a 1 us supply ramp at ff and -40 C, vh overshoots to 1.45 V and
  vreg follows it to 3.58 V, above 3.3 V from 1.07 to 1.77 us, so the core's
  drivers see up to 3.84 V once at power-up. ``startup`` reads vreg only
  from 6 to 8 us, so no row sees this. A clamp on vreg or a slower vh would
  remove it. Neither was tried, and the datasheet lists it.

Injection pulling by the reference
----------------------------------

``make pull_sweep`` (run once at tt on commit fb809b0 with this deck and
script, before the level-up shifter's resizing, 91.6 CPU-minutes) steps force
across the 20 MHz point (1032.9 mV) with the reference and the counter
running, and the ground wiring of the deck: analog and digital returns apart
inside the macro and joined at the ground pad. Four cases ran:

- product: the counter's clock-edge current through that wiring. No step of
  0.1 mV (about 96 ppm) locked. The fitted phase-dependent part spans
  162 ppm (0.05 K), which is near the 96 ppm that the null run gives alone
  from the transient's own timing error, and vh carries 0.150 mV at 20 MHz.
- control: a 1 mV sine at 20 MHz on the analog return. The sensor refers
  vh, vl and its current to that return, so it sees almost nothing (11 ppm,
  no lock in the fine steps).
- threshold: a 20 MHz current into vh that gives it 1.0 mV. The lock range
  is 4770 ppm (5.0 mV of force, 1.45 K), larger than the plan's estimate of
  0.18 % for 1 mV on a shared ground.
- null: no coupling, the reference for the others.

The sweep therefore sees pulling where a disturbance reaches the
thresholds, and the separate returns keep the product case below the
sweep's resolution. The macro's top level is not drawn, so the wiring is the
deck's model and stays a requirement of that layout.

Repeatability
-------------

- The 3-sigma repeatability of one conversion, a stretch row, read 0.31 C at
  ss_cold (CI run of commit f60bf33, model), against 0.3 C. Quantisation of
  0.5 count rms gives 0.27 C there alone; the V-to-I input's noise over
  10 Hz to 10 kHz gave 0.26 to 0.30 count rms more. A .noise run of the
  block deck at tt and -40 C, listing each device's part, gave 99.5 uV rms
  on the V-to-I feedback node, nearly all flicker noise of the bandgap's
  mirrors: the PMOS reference and vptat units XMP3 and XMPP (65 and 52 uV)
  and the NMOS emitter sinks XMS2 and XMS4 (31 uV each). The V-to-I input
  pair gave about 15 uV.
- Cause: the mirror units were 8/2 um a finger (PMOS) and 4/2 um (NMOS),
  sized for matching, not for 1/f noise.
- A first fix doubled W and L of every mirror unit of the bandgap, PMOS and
  NMOS (same W/L, so the same VGS and headroom, four times the area). The
  .noise run gave 54.8 uV and the model at ss_cold 0.285 C, but in the
  clean-clone CI run of commit a8b2e22 Newton's method failed at ss and
  -40 C in every whole-sensor deck that starts settled. Their fallback, a
  6 us transient from the supply ramp, left the bandgap unsettled: the
  sweep's 5 us conversion at -40 C read 65 counts against the model's 61
  (model_match 4.0 counts) and force_lin's crossing window moved by 0.20 %
  (both over their limits). Operating points of copies of those decks
  (conversion, supply_sense and force_drift at -40 C, force_lin) converged
  with the old bandgap and with the PMOS units enlarged alone, and fell
  back with the NMOS units enlarged, with or without their starting guesses
  moved to the new levels.
- Fix: the PMOS mirror units alone double W and L (32/4 um, two fingers, and
  16/4 um); the NMOS sinks stay 4/2 um. The .noise run gives 67.0 uV. The
  model at ss_cold (signoff sim, eight samples) gives 0.290 C, and 0.274 to
  0.306 C over the mismatch samples, which the row does not judge. The
  quantisation floor stays: counting both edges of osc would halve it but
  needs a 13-bit count.

Spread of vptat
---------------

- vptat at 27 C spanned 0.936 to 1.127 V over the eight tt samples, about
  7 % sigma (CI run of commit 4500146, schematic). The unit npn13G2 has a
  VBE sigma of 4 to 6 mV against 109.5 mV of delta-VBE, and the trim takes
  the gain error out, but the sensing frequency follows it. With the corner
  ratios of 0.838 (ss) and 1.207 (ff) a 3-sigma part left 14 to 26 MHz,
  which ``sense`` could not see because it runs without mismatch.
- Fix: each delta-VBE pair is built from repeated unit devices, 4 : 32, at
  the same density ratio (72 units in the core). ``bandgap_op`` at tt with
  eight samples (``signoff sim``, schematic) gives vptat from 0.974 to
  1.026 V, a sigma of 19.5 mV (2.0 %).
- R1 and R_P became 2 and 18 interleaved rppd segments of 1 um width and
  21.05 um length, so vptat is nine times the delta-VBE across R1. With the
  schematic PTAT cell, thresholds and converter and the extracted core,
  ``sense`` gave 19.21 MHz at tt. A shorter R_P segment of 20.82 um gave
  19.00 MHz (15.90 at ss_cold and 22.98 at ff_hot), but with every drawn cell
  extracted the converter's six R segments read 0.9 % high through their end
  resistances and the frequency fell to 18.87 MHz. Equal segments of
  21.05 um then give 19.07 MHz at tt (``signoff sim``, every drawn cell
  extracted), and the ratio of R_P to R1 is exactly that of their segment
  counts.
- The split into the PTAT cell and the thresholds cell moved the bandgap's
  inner nets one level down (``xbandgap.xptat.c1``). The subcircuit ports
  pa, pb, vgn and vcas keep the wrapper's names (``xbandgap.pa``), and a
  ``.nodeset`` on a name that does not exist stops ngspice with a syntax
  error, so the starting guesses follow that rule.

Cost of the drawn cells in the whole sensor
-------------------------------------------

- With the PTAT cell, the thresholds and the converter simulated from
  Magic's netlists, ``sense`` at tt took 235 CPU-s against 63 CPU-s with
  their schematics and the same extracted core (runs of copies of the deck
  on an idle machine). The whole CI run would have gone well over
  200 CPU-minutes.
- Cause, from copies of that deck with one part of the netlist changed at a
  time: Magic lists every MOS finger as a device of its own (90 in the
  converter against 34 instances in its schematic, 97 in the core against
  40), the PTAT cell has 40 dummy npn13G2 units, and the PTAT and thresholds
  cells have 693 coupling capacitors between their inner nets, most under
  1 fF. Dropping the PTAT cell's coupling capacitors alone took the run from
  249 to 147 CPU-s, and its dummies 26 CPU-s more, although they carry no
  current.
- Fix: ``make layout`` writes a shorter netlist of each drawn cell from its
  extraction (``scripts/reduce_extracted.py``), and the whole-sensor
  configuration simulates that one. Each device's fingers are merged back into
  one instance with ng set, dummies whose terminals sit on one net are left
  out, as LVS leaves them out, and in the PTAT and thresholds cells, whose
  inner nets stay at DC, each coupling capacitor becomes a capacitor of the
  same value from each of its nets to vss. ``sense`` at tt then takes 64 to
  71 CPU-s and reads 18.865 MHz against 18.873 MHz with Magic's netlists
  (0.04 %). The cells' own configurations still judge Magic's netlists as
  they are.
- Magic's netlist of an npn13G2 has no selft parameter, so the extracted
  units ran with the kit's self-heating on, where the schematic turns it off.
  At 0.3 to 2.5 uA a unit the heating is far below a millikelvin, but it cost
  8.5 % of a whole-sensor deck's time. The shortening now writes selft=0 on
  every npn13G2 line that has none (Second sensing site, below).

Benches after the split
-----------------------

- The model bench stopped at every corner with "op_sensing.txt holds no
  operating point". Cause: the pattern that reads the block runs' node
  voltages took names of at most two levels (``xsensor.xbandgap.c1``), and
  the bandgap's inner nets are now three levels deep
  (``xsensor.xbandgap.xptat.c1``). Fix: the pattern takes up to three levels.
- The latch-via fault in the core's configuration read "the fault's build
  failed, which is no catch". Cause: ``make layout`` also ran the extraction,
  which runs LVS and so refused the planted open before the row could.
  Fix: the extraction and the shorter netlists moved to ``make netlists``;
  the layout faults rebuild with ``make layout`` alone, and the R_P fault,
  which must reach the whole sensor, with ``make netlists``.
- A ``signoff run`` started without ``make rtl`` left every transistor
  conversion of ``sweep`` waiting with no CPU time until it was stopped by
  hand: d_cosim could not open the counter's program, and ngspice did not
  exit. ``make test`` and ``make signoff`` build the counter first, so CI is
  not exposed, but a hand-started run of the sweep needs ``make rtl``.

Second sensing site
-------------------

- The counter first turned site_sel on the clk_ref edge that ends the local
  window. In ``counter_tb`` with the oscillator stopping 60 ns after site_sel
  rose, every local count at 12 MHz read 0 (at 19.3 and 35 MHz two osc edges
  still fitted in the 60 ns). Cause: the oscillator stopped before its own
  domain saw the gate fall, so ack never fell. Fix: site_sel turns on the
  edge where the synchronised ack falls, or at WINDOW + ACK_LIMIT, and the
  reference model checks the edge of every turn, so the fault shows at every
  frequency.
- ``tests/faults/miller_cap_slip.patch`` stopped applying exactly once the
  site select moved the converter's schematic down by 10 lines. Fix: the
  patch was written anew against the cell with the select.
- The first ``vi_loop`` runs of the converter with the site select stopped
  with "Too few parameters for subcircuit type snaptherm_vi", and the fault
  check then reported that the row failed without the fault too. Cause: the
  block benches still had the old instance. Fix: every instance takes the new
  ports, with the site select tied to the local input in block benches.
- With GAP at 32 cycles the conversion deck's done pulse moved to 8.79 us,
  past the end of its 7.26 us run. Fix: the discarded conversion's 200 MHz
  reference also covers most of its gap, and a 200 MHz tail after the counted
  conversion's ack window ends its gap, so done comes at 7.255 us and the run
  ends at 7.27 us.
- ``site_faults`` stopped with "no such device or model name r.rshort".
  Cause: ngspice names a deck's own resistor ``rshort`` and a subcircuit's
  ``r.xsensor.rline_vptat``; alter takes ``@rshort[resistance]``. Fix: the
  deck uses the plain name.
- The site without supply was first a broken avdd line alone. The site's
  supply node then floated, Newton's method, gmin and source stepping all
  failed, and the transient fallback made ``site_faults`` take 8.4 minutes at
  tt. Fix: the bench also pulls the site's avdd down through 1 kOhm at the
  site, a dead supply, and the run takes under 4 minutes.
- The grounded line's figure was first the swing of osc over 0.5 us. It read
  1.24 V at tt: the ramp still charged from about 1 uA that the converter
  passes with its input at 0 V, and osc turned once in the window. Fix: the
  figure is the voltage across the converter's R (vfb), 12 to 46 mV over the
  corners, which puts the oscillator near 1 MHz, where the counter reads 0.
- ``site_faults`` at ss_cold first found no eighth period of the in-range
  ceiling within 0.6 us. Fix: the open-line and ceiling runs last 0.7 us.
- The site's warm run first stopped at the plain 1 POhm resistors that Magic
  writes on floating nets of the PTAT cell. Fix: plain R and C elements are
  copied unchanged into the warm copy, since they carry no temperature
  coefficient. Devices of other letters still stop it.
- A second drawn PTAT cell in every whole-sensor deck made ``sense`` (three
  transients now, the site's included) take 273 CPU-s at tt on a loaded
  machine. KLU took the same deck to 206 CPU-s and moved the frequencies by
  2 ppm, so the main configuration uses it. KLU has no .noise, so the model's
  two noise decks set the sparse solver again.
- ``make netlist_check`` with the site in (both PTAT cores, the thresholds,
  the converter with its site select and the core), run on the tree of
  commit a0bce01, whose sense deck still read ten periods, with other
  simulations beside it: the shortened netlists read the sensing
  frequency 0.026 % (tt, 27 C) and 0.079 % (ff_hot, 125 C) below Magic's
  own, and the site's 0.073 and 0.076 % below. Magic's netlists keep the
  npn13G2 self-heating on, which is part of that difference.
- The first clean-clone run with the site stopped the model at every corner
  and sample: ngspice refused the block runs' deck with ".nodeset syntax
  error". Cause: the site's level shifter got its starting guesses in
  ``benches/settled_level_up.inc``, which the block runs include without
  the site, and a .nodeset on a node that does not exist stops ngspice.
  Fix: every guess of the site, its shifter included, sits in
  ``benches/settled_site.inc``, which only decks with the whole top level
  include. With the model stopped, the R_P fault's row failed without the
  fault too, so the fault check failed as well.
- In the same run ``reg_loop`` stopped at every corner with "KLU mode cannot
  create a new element. Please specify an existing element for .nodeset".
  Fix: the regulator's deck sets the sparse solver again, as the noise decks
  do. It is a block deck of a few seconds.
- That run took 252.9 CPU-minutes and 41 min 29 s of wall time with the model
  stopped early, against 167.8 and 22 min before the site. Fixes: startup
  ends at 7 us with vreg read from 6 to 7 us, sense reads eight periods in
  0.9 us, force_lin's steps shrink with the frequency (7.5 us in all against
  9.2 us), and the grounded-line runs of ``site_faults`` last 0.5 us.
- ``bypass=1`` took the sense deck from 201 to 180 CPU-s at 11 ppm of
  frequency, but a block run of the model at 125 C from 10 to 83 CPU-s, and
  the start-up deck's operating point at zero supply no longer converged. It
  was taken out again. A larger trtol (10) saved 8 % more on the sense deck
  but moved the frequency by 0.024 %, and was not taken either.
- The sense deck of that run took 328 s in CI and 175 s when run again alone
  on the machine, and eight copies side by side took 162 to 178 CPU-s each.
  Sixteen copies of a shorter deck on the eight cores took 20 to 24 CPU-s
  each against 14.4 alone. Cause: the five configurations each used every
  core, beside make sim, so the machine ran about twice as many simulations
  as it has cores, and each took up to half as much CPU time again. Fix:
  ``make signoff`` gives the whole sensor's configuration all cores but two
  and runs the drawn cells' configurations one after another on one core.


Site in the model and the force-mode gain
-----------------------------------------

The model reads the site through the macro's converter and core, so it
needs the converter's current for an input other than vptat at the macro's
temperature. The figures below come from the model bench, force_drift and
site_gradient at tt on the tree of commit a9f124e (drawn cells extracted,
before the curvature term in vl), run one bench at a time outside CI.

- The first cut scaled every current by (V - Vos) / (vptat - Vos) with the
  one forced core run at 27 C and Vos from a straight line through the force
  steps at 27 C. Evaluated on the model's own runs in the clean-clone CI of
  commit d15b38a, its g at 1.0 V read -0.93, -0.20, 0, -0.32 and -1.11 % at
  -40, 0, 27, 85 and 125 C, against force_drift's -0.73, -0.14, 0, -0.08 and
  -0.32 %. Cause: t0 was held at its 27 C value, and the fixed delay grows
  with temperature (8.2, 8.7 and 10.1 ns at -40, 27 and 125 C once fitted).
  A run at a lower current than sensing at 125 C then reads too much delay.
  Fix: a forced core run at each core temperature (1.0 V at -40 and 125 C,
  1.4 V at 27 C), and t0(T) and q(T) as parabolas through the three pairs.
- With the forced runs, a straight-line converter still put g 0.6 % low at
  -40 C. Cause: the converter's resistance is 20.6 kOhm from 0.7 to 1.0 V and
  21.6 kOhm from 1.0 to 1.4 V at -40 C, so a line through the three steps
  misses vptat's own point, and its offset moved from -36 to -8 mV over
  temperature. Fix: the transfer at each forced temperature is a cubic in
  the input through the sensing point and the steps, and its linear term is
  carried over temperature as an offset, 1 / (vptat - Vos), not as a
  coefficient. Carrying the raw coefficients put g(0 C) 0.05 % further off.
  A step within 30 mV of vptat is left out of the cubic, because the
  printed currents' rounding over so short a step swings its slope.
- The result holds the transistor runs: g within 0.044 % of force_drift at
  the five temperatures (-0.715, -0.184, 0, -0.046 and -0.348 %), and the
  site 40 C above a macro at 85 C at +11.765 % against site_gradient's
  +11.785 %.
- The forced transients at -40 and 125 C made the 125 C block run take 41 s.
  Cause: from the 110 C run's operating point as .nodeset, Newton's method
  failed and each of its five analyses went through gmin stepping (6.5 s
  each). ngspice's own guess converged in about 1 s at 110 and 125 C, tt,
  ss_cold and ff_hot, nominal and three mismatch samples, so those two runs
  start from it. The model's characterisation now takes about 108 CPU-s a
  corner or sample, against about 70 before the site and the forced runs.
- With the new thresholds cell, ngspice's own guess failed at 110 C in
  ff_hot sample 1 ("Timestep too small" on a PTAT unit, and no point
  printed), so the model stopped there. Fix: the runs at 110 and 125 C try
  ngspice's own guess first and run again from the neighbour's operating
  point when it fails or leaves either PTAT core below 0.3 V. The model at
  ff_hot then ran all eight samples.
- site_gradient and force_drift first stopped in the comparator's noise deck
  ("unknown subckt snaptherm_osc_bias"): their cell lists lacked the core's
  comparator and bias, which the model's decks use. Both now list them.

Curvature of the force-mode gain
--------------------------------

- The force-mode gain g(T), the frequency at 1.0 V on the force pin against
  its own value at 27 C and 3.3 V, bowed downwards at every corner by about
  -8.4e-7 /K2 (quadratic fit), with its peak at 55 C (tt), 70 C (ss_cold)
  and 34 C (ff_hot). Its largest 40 C step was 0.59 % at tt, 0.65 % at
  ss_cold and -0.40 % at ff_hot (``force_drift`` in the clean-clone CI run
  of commit d15b38a, every drawn cell extracted). Most of the bow is the
  loop delay, which rises with temperature, while 1/R of the converter's
  rppd and 1/W of the window nearly cancel.
- The ramps scale with the window W = vh - vl, so a change dW(T) moves the
  gain by about g_new = (1 + g_old) (1 - r dW / W), with r the ramps' share
  of the period (about 0.7 at tt, falling with temperature). With the old gain
  through a quartic, a search over a quadratic and a linear term in vl asked
  for about +5.3e-7 V/K2 and -26 uV/K on vl. A change that is the same at
  every corner then leaves at best 0.20 % in the largest step, because the
  three corners' tilts differ.

We tried three ways of bending vl, each with Rs and Ra set again for vl at
27 C and the slope (DC temperature sweeps of the schematic PTAT cell and
thresholds at tt, outside sign-off):

- Part of Ra as rhigh, so that the ratio k = Ra / (Ra + Rb) takes rhigh's
  TC2. The 2300 ppm/K slope of k must then be cancelled by the slope of the
  voltage that k divides, and that product is concave. With 20 um of rhigh
  the quadratic term of vl went from -8.6e-8 to -3.1e-8 V/K2, a tenth of
  what is needed, and with 60 um it fell to -3.8e-7 V/K2.
- rhigh in parallel with Rb, whose conductance rises convexly with
  temperature. The divider saturates the term, and it gave at most
  +1.3e-7 V/K2 (408 kOhm beside Rb).
- A PTAT current drawn out of vl through rhigh. Its drop falls with
  rhigh's resistance and is concave, so vl is convex. This is the fix.

The bias of QL was not tried. A VBE is concave in proportion to
(eta - m), where the current goes as T^m, and an affine current through QL
cannot make m larger than 1.

The fix:

- XMSL (2/10 um, a tenth of the reference's W/L, gate on vgn) sinks
  0.54 uA from vl through XRC (rhigh, 1/95 um, 135 kOhm), which hangs from
  the divider's tap vdiv. Ic R_C is 73 mV at 27 C.
- Rs went from 160.05 to 222 um and Ra from 860.2 to 1108.8 um, which keep
  vl at 27 C and set its slope to 147 uV/K (175.5 before). vl's quadratic
  term is +4.4e-7 V/K2 against -8.0e-8, vh is unchanged, and W at 27 C, tt
  is 464.01 mV against 464.23 mV (DC sweeps of the extracted thresholds
  with the schematic PTAT cell).
- The term follows rhigh's sheet against rppd's, so at the kit's corners W
  at 27 C is 475.9 mV at ss_cold and 450.7 mV at ff_hot against 466.9 and
  462.5 mV before. The sensing frequency moves by about -2 and +2.6 % there, a gain
  error that the trim takes out.
- vl's source resistance is now about 240 kOhm (110 before), so its time
  constant with the 8 pF of XCL is about 1.9 us.
- The thresholds cell is 11497 um2 against 9617 um2. XRC's two segments
  sit in the resistor row, and XMSL lies below it beside the vl column
  (``signoff run signoff/snaptherm_refs.toml``, SIGNOFF PASS).

The formula's prediction uses the DC sweeps of the old and new cell at each
corner. ``force_drift`` ran with every drawn cell extracted (``signoff
sim`` at each corner). Steps are g(T + 40 C) / g(T) - 1, from a quartic
through the five points every 5 C over -40 to 85 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - g at -40, 0, 27, 85 and 125 C (%)
     - Largest steps, predicted (%)
     - Largest steps, force_drift (%)
     - g before (%)
   * - tt
     - +0.119, +0.083, 0, -0.042, +0.114
     - -0.060, +0.101
     - -0.118, +0.156
     - -0.729, -0.143, 0, -0.082, -0.321
   * - ss_cold
     - +0.239, +0.101, 0, -0.025, +0.176
     - -0.043, +0.131
     - -0.157, +0.202
     - -0.860, -0.208, 0, +0.064, -0.083
   * - ff_hot
     - +0.034, +0.067, 0, -0.097, -0.034
     - -0.117, +0.125
     - -0.105, +0.063
     - -0.501, -0.045, 0, -0.289, -0.684

- Between the five points themselves, the steps from -40 to 0 C and from
  85 to 125 C are -0.036 and +0.156 % at tt, -0.138 and +0.202 % at
  ss_cold, and +0.034 and +0.063 % at ff_hot. Row ``force_drift`` now reads
  0.202 % at tt, 0.328 % at ss_cold and 0.167 % at ff_hot, supply included
  (0.83 to 0.98 % before).
- The transistors bend the gain about 1.3 times as much as the formula
  predicts. The quadratic term of g went from -8.4e-7 to +1.9e-7 /K2 at tt,
  from -8.1e-7 to +3.4e-7 at ss_cold and from -8.6e-7 to +0.2e-7 at
  ff_hot, where the formula gave -0.5e-7, +0.9e-7 and -2.1e-7. The largest
  step, at ss_cold from 85 to 125 C, comes from that excess together with
  rhigh's slow corner. A shorter XRC would bend the gain less.
- The model at tt (``signoff sim ... model --corner tt``, eight samples)
  gives a trim error of 0.200 C at the hot end and 0.471 C at the cold end
  for the nominal part, and 0.27 and 1.00 C at worst over the samples,
  against 0.743 and 2.447 C (0.75 and 3.16 C at worst) for the old cell
  (the same bench on a clone of commit c8dc6cd). The 27 C frequency is 19.061 MHz against
  19.075 MHz. The sensing frequency follows I/W as well, so the concave
  window makes the sensing curve more convex, and the two-point trim at 30
  and 110 C leaves less of it.
- Mismatch: the kit gives sg13_hv_nmos a VT sigma of 7 mV um / sqrt(WL),
  so 1.57 mV for XMSL and 2.47 mV for the reference XMNR in the PTAT cell.
  1 mV on XMSL's gate moves vl by 1.02 mV, and 1 % of Ic by 1.51 mV (DC run
  at tt, 27 C), so Ic spreads by 2.0 % sigma and vl by 3.0 mV. rhigh's
  sheet spreads by 5 % um / sqrt(WL), 0.51 % for XRC, which adds 0.4 mV.
  The window thus spreads by about 3.0 mV (0.65 %) more, a gain error that
  the trim takes out. An operating point of the schematic PTAT cell and
  thresholds over 40 seeds at tt, 27 C, gave a W sigma of 5.23 mV against
  4.00 mV for the old cell.
- ``bandgap_op`` at tt (``signoff sim``, every drawn cell extracted) gives
  vh = 1.041 V with a span of 1.85 mV, vl = 0.5769 V, vptat = 0.98907 V, a
  least VCE of 0.606 V, a largest VCE of 0.949 V and a highest collector of
  1.351 V, every row met. vl rises 162.7 uV/K between -40 and 125 C
  (175.4 uV/K in the CI run of d15b38a), and its sigma over the eight
  samples is 5.5 mV (5.4 mV before).
- ``sense`` at tt (``signoff sim``, every drawn cell extracted) reads
  19.060 MHz, and the site 19.086 MHz (0.134 % above), against 19.073 and
  19.099 MHz in the CI run of d15b38a.
- vl's longer time constant shows at start-up: ``startup`` at ss_cold
  (``signoff sim``) gives row ``startup`` 5.99 us against 3.59 us in the
  CI run of d15b38a (at most 20 us). ``force_lin`` at
  ss_cold gives 0.590 % of span against 0.600 %, and a crossing window
  change of 0.0121 % against 0.0247 %.
- Not run on the new cell: the whole configuration, and the model at
  ss_cold and ff_hot.

In the clean-clone CI run of commit 0310700 (every drawn cell extracted,
the new thresholds cell) the slower vl shows in alternate mode: the local
conversion next to a grounded site line reads 94 against 95 next to a
working one, 0.063 % of mean frequency (row
``alternate_local_frequency_shift``, at most 0.1 %), where the old cell gave
0.016 % and no count of difference. Cause: the oscillator stops while the
dead site is selected, the comparators stop kicking vl, and vl, now with a
1.9 us time constant, has not returned to its running level by the local
window. Both rows stay met, and the local count of a part whose site works
is not affected.

Collector voltage during the supply ramp
----------------------------------------

- On a 1 us supply ramp the core's npn13G2 went past BVCEO (1.4 V minimum)
  near the top of the ramp. ``startup``, with VCE of both cores saved, read
  1.489 V at tt, 1.690 V at ss_cold and 1.770 V at ss, wcs, 3.6 V and
  -40 C (ss_cold_high of the explore configuration), and 1.282 V at ff_hot
  (``signoff sim`` of the new measure on the circuits of commit cc280fe,
  every drawn cell extracted). The site's core read from 1.453 V at tt to
  1.708 V at ss_cold_high in the same runs. ``bandgap_op`` judges VCE only
  at its operating point, and no bench saved a collector during the ramp.
- Cause. vcas comes from its own branch of the core's mirror, and the
  start-up injection (XMSI, with st lifted to avdd by XCS) turns the mirror
  on before the delta-VBE loop takes its current. With Q1 and Q3 off, XMN1
  and XMN3 let c1 and c3 up to vcas less one threshold, and with b1 and b3
  held at vss by the emitter sinks the top pair sees the same through XMN2
  and XMN4. A deck of the PTAT core and thresholds alone with the same ramp
  (schematics, ss_cold_high) showed vcas at 2.4 to 3.2 V from 0.8 to 1.0 us
  while e3 was still under 12 mV, and the mirror at up to three times its
  final current (vptat 2.38 V against 0.76 V) for a microsecond after
  that. Q3 peaked at
  1.82 V, Q2 at 1.63, Q4 at 1.58 and Q1 at 1.47 V.

We tried, in the same deck at ss_cold_high:

- A weaker injector. At 0.5/24 and 0.5/48 um Q3 still reached 1.74 and
  1.52 V. With the mirror nearly off, b3 rises with vb while Q3 carries no
  current, and it lifts the floating c3 through Q3's base-collector
  capacitance (c3 rose 0.45 V while b3 rose 0.64 V).
- Start-up sinks on c1 and c3, two matched 0.5 um wide NMOS on st, with
  XMSI at 0.5/12 to 0.5/100 um. Q1 and Q3 stayed at 1.06 to 1.39 V, but Q2
  and Q4 reached 1.38 to 1.82 V, because the sinks add to the mirror's
  current and vcas rises with it while b1 and b3 are still at vss.
- A capacitor from vcas to vss, so that the cascode bias rises after the
  bases. The largest VCE was 1.386 V at 2 pF, 1.268 V at 3.45 pF and
  1.226 V at 4 pF with XMSI as it was, and 1.116 V at 2 pF with XMSI at
  0.5/48 um. The weaker injector delays the core's start, and vptat came
  within 1 % of its final value at 8.4 us against 4.4 us without the
  capacitor and 5.1 us with 3.45 pF alone.

The fix:

- XCV, a 3.5 pF cap_cmim (46 x 50 um) from vcas to vss, with XMSI as it
  was. It sits over the left half of the npn array, XCS moves over the upper
  right and XCB 2 um down, so the cell keeps its 12714 um2. DRC and LVS
  pass, and ``signoff/snaptherm_ptat.toml`` ends SIGNOFF PASS.
- The first drawing failed DRC (M2.b, 0.20 um against 0.21 um): the via
  stack that takes XCV's top plate down to the vcas track sat at x = 14 um,
  beside a vgn gate pad on the next track. It now lands at x = 10 um, clear
  of the vgn track's pads and of every Metal3 and Metal4 crossing.
- ``startup`` on the new cell (``signoff sim`` on the tree of commit
  5d0ffe4, every drawn cell extracted) gives 1.031 V at tt, 1.097 V at
  ss_cold, 1.037 V at ff_hot and 1.242 V at ss_cold_high, the largest VCE
  of either core over the ramp and 6 us of running (row
  ``bandgap_vce_ramp``, at most 1.4 V). The crossings are in
  ``doc/crossings.rst``.
- The oscillator's ``startup`` figure moved from 5.998 to 5.945 us at tt,
  from 5.989 to 6.022 us at ss_cold and from 5.531 to 5.418 us at ff_hot,
  and vreg and the site's vptat from 6 to 7 us by under 3 mV.
- The PTAT core alone still leaves its zero-current state on the 1 us and
  1 ms ramps at tt, ss_cold and ff_hot, at -40 and 125 C, as a schematic in
  a copy of ``ptat_startup`` and drawn in its own configuration (row
  ``ptat_startup``).
- VCE on the 1 ms ramp was not measured.
- In the clean-clone CI run of commit 5d0ffe4 every row held. The rows
  without mismatch moved little (force_drift 0.321 % against 0.327 %,
  sense_supply_shift 0.083 % against 0.088 %, the sensing frequency by at
  most 1 kHz). The rows with mismatch changed more, because the added capacitor and the moved ones
  change the extracted netlist's order of instances, and with it which
  device takes which draw of the eight fixed seeds. vptat's sigma at 27 C
  reads 29.8 mV (3.0 %) against 19.4 mV (2.0 %) in the run of 0310700. Four
  units against 32 with the kit's unit VBE sigma of 4.1 to 6 mV give about
  0.75 times the unit's sigma on delta-VBE, 2.8 to 4.1 % of 109.5 mV, so
  the new draw is the more typical one. The eight samples' sigma itself
  spreads by about a quarter. The error after trim stays within its limits
  (0.73 C hot and 2.21 C cold for the local core, 1.98 and 2.14 C for the
  site), and the untrimmed error at tt now reads 1.8 to 20 C.
