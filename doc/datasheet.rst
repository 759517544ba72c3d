snaptherm datasheet
===================

snaptherm is a temperature-to-frequency sensor macro on IHP SG13G2 for the
power stage of a motor-drive chip. A stacked-VBE bandgap on npn13G2 gives a
PTAT voltage and two thresholds. A V-to-I converter turns the PTAT voltage
into a current that charges and discharges a MIM capacitor between the
thresholds, so the oscillator's frequency is proportional to absolute
temperature. The lower threshold carries a slope and a curvature term, and the comparators'
delay scales with the same current, so that the resistor, the capacitor,
the window and the delay together hold the frequency constant over
temperature in force mode. A counter counts the oscillator for 100 us of a
20 MHz reference and reports the count. A second PTAT core (the site) can be
placed up to 1 mm away, beside the power device, and the counter reads
either core or both in turn. A production tester trims both cores at two
insertions, 30 and 110 C.

Block diagram
-------------

::

   site: [PTAT core] ══ site lines, up to 1 mm ══> vptat_site ──[TG]─┐
                                                                     │ site_hv
   avdd ─┬─> [PTAT core + refs] ──vptat─────────────────────────[TG]─┤
         │         │ vh vl ibias                                     │ vsel
         │         │                                 force ─[TG]─────┤ force_hv
         │         │                                                 v
         │         │                  [V-to-I: Miller op-amp, hv follower, rppd R,
         │         │                   cascoded mirrors] ── ich, idis, icmp_h, icmp_l
         │         v                                          │
         │   [regulator, vreg 2.72 V] ──> [oscillator core: steering switches,
         │                                 cap_cmim + Rs, 2 comparators, SR latch]
         │                                                    │ osc_hv
   dvdd ─┴── test_force, site_sel ─> [2 x level up]     [level down]
                                          ^                   │ osc
             clk_ref, rst_n, test_clkout, │                   v
             site, alternate ──────> [conversion counter, RTL] ── count[11:0], done,
                                                                  clk_test, count_site

The oscillator core runs from its own low-dropout regulator (vreg, 2.72 V
from vh), which keeps the sensing frequency within 0.1 % over the supply
range. The PTAT core builds each delta-VBE pair from repeated npn13G2 units,
4 : 32, so that the spread of vptat stays near 3 % sigma. Four cells are drawn
in KLayout: the PTAT core (its npn13G2 array common-centroid with a ring of
dummies, R1 and R_P interleaved), the thresholds, the V-to-I converter and the
oscillator core (common-centroid comparator inputs).

.. image:: layout_osc.png
   :alt: drawn oscillator core
.. image:: layout_ptat.png
   :alt: drawn PTAT core, placed twice (macro and site)
.. image:: layout_refs.png
   :alt: drawn thresholds
.. image:: layout_vi.png
   :alt: drawn V-to-I converter with the site and force selects

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - vss
     - ground
     - 0 V
     - ground of both supplies
   * - clk_ref
     - input
     - 1.2 V
     - 20 MHz reference clock
   * - rst_n
     - input
     - 1.2 V
     - asynchronous reset, active low
   * - test_force
     - input
     - 1.2 V
     - 1 = V-to-I input taken from the force pin
   * - test_clkout
     - input
     - 1.2 V
     - 1 = oscillator divided by four on clk_test
   * - force
     - analog input
     - 0.7 to 1.4 V
     - force voltage, disconnected while test_force = 0
   * - count[11:0]
     - output
     - 1.2 V
     - last conversion, 0 when it was not valid
   * - done
     - output
     - 1.2 V
     - one clk_ref cycle high at the end of every conversion
   * - clk_test
     - output
     - 1.2 V
     - oscillator / 4 while test_clkout = 1, else low
   * - site
     - input
     - 1.2 V
     - 0 = local core, 1 = site core, while alternate = 0
   * - alternate
     - input
     - 1.2 V
     - 1 = the sites alternate every conversion, local first
   * - count_site
     - output
     - 1.2 V
     - site of the count published with done, 1 = site
   * - site_avdd, site_vss, site_rp_return
     - analog
     - avdd, 0 V, 0 V
     - supply, ground and R_P return lines of the site, joined to avdd and
       vss at the macro
   * - site_vptat
     - analog input
     - 0.7 to 1.6 V
     - vptat of the site

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Junction temperature
     - -40
     -
     - 125
     - C
   * - avdd
     - 3.0
     - 3.3
     - 3.6
     - V
   * - dvdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - clk_ref frequency
     -
     - 20
     -
     - MHz
   * - Force voltage
     - 0.7
     -
     - 1.4
     - V

Either supply may come up first. While dvdd is absent the force pin stays
disconnected (rows ``force_hv_without_dvdd`` and ``force_hv_dvdd_first``).
On an avdd ramp from 0 V in 1 us every npn13G2 of both PTAT cores stays
below its 1.4 V BVCEO (row ``bandgap_vce_ramp``). Faster ramps were not
simulated, and on the 1 ms ramp of the start-up benches VCE was not
recorded.

Normal operation
----------------

After rst_n is released the counter runs conversions back to back. A cycle
is 2032 clk_ref cycles (101.6 us at 20 MHz). The gate is high for 2000
cycles and low for 32. The gate crosses two flip-flops into the oscillator
domain, where a 12-bit counter clears on its rising edge, counts rising
edges of osc while it is high and saturates at 4095. The synchronised gate
returns through two flip-flops as an acknowledge. A conversion is valid only
if the acknowledge rose within 12 clk_ref cycles of the gate rising and fell
within 12 cycles of the gate falling. The count is copied when the
acknowledge falls and is published with done at the end of the cycle.

- count is 0 for a conversion that was not valid, for example when the
  oscillator stops or starts inside the window. Normal operation never
  gives 0, because the least count is about 1170 (the model at -40 C over
  the ss_cold mismatch samples).
- The first conversion after reset is discarded and reads 0.
- The count of a steady oscillator is floor(f Tw - phase) for a phase in
  [0, 1), so its mean is f Tw - 1 with Tw = 100 us. Every phase is valid
  above 3.64 MHz and none below 1.82 MHz (``snaptherm/counts.py``).
- done is high for one clk_ref cycle at the end of every cycle, valid or
  not, and count changes only with done.

The count rises with temperature at every corner, about 6.6 counts per C at
typical. One count is at most 0.189 C at the worst corner (ss_cold, model).

Test modes
----------

.. list-table::
   :header-rows: 1

   * - test_force
     - test_clkout
     - Mode
   * - 0
     - 0
     - sensing, clk_test low
   * - 1
     - x
     - force mode: the V-to-I input is the force pin
   * - x
     - 1
     - clk_test is osc divided by four

In force mode the oscillator follows the force pin, so a tester sees the
oscillator's own gain and drift without the bandgap. A change of test_force
restarts the cycle. The cycle in progress ends without done, and the next
done comes one full cycle after the change with count 0, so no conversion
mixes the two modes. clk_test is held low while the synchronised
test_clkout is low, and falls within three oscillator cycles of
test_clkout falling.

Second sensing site
-------------------

The site is a second instance of the PTAT core (``snaptherm_ptat``), placed
beside the power device and joined to the macro by four lines of up to 1 mm.
Its R_P returns on its own line to the macro's vss, so vptat_site is referred
to the macro's ground by a line that carries only the 10 uA of R_P.

.. list-table::
   :header-rows: 1

   * - Line
     - Rule for 1 mm
     - Figure used in simulation
   * - site_avdd
     - Metal3 or thicker, 4 um or wider
     - 26 Ohm, 100 fF
   * - site_vss
     - Metal3 or thicker, 4 um or wider
     - 26 Ohm, 100 fF
   * - site_rp_return
     - 2 um or wider, to vss at the macro only
     - 52 Ohm, 50 fF
   * - site_vptat
     - 1 um, grounded shields on both sides 0.5 um away
     - 103 Ohm, 250 fF

The resistances are Metal3's high-end 103 mOhm/sq. A line of another layer
or length must not exceed them. The site's range is -40 to 125 C at the site
itself.

.. list-table::
   :header-rows: 1

   * - alternate
     - site
     - V-to-I input
   * - 0
     - 0
     - local vptat
   * - 0
     - 1
     - vptat_site
   * - 1
     - x
     - local and site in turn, local first after reset or a restart

A change of site (while alternate = 0) or of alternate restarts the cycle,
as a change of test_force does. In alternate mode site_sel changes only
after the conversion's acknowledge has fallen, or 12 cycles after the gate
fell if it never does, and the 32-cycle gap leaves at least 1 us for the
input to settle. count_site names the site of every published count.

At the macro, vptat_site carries a 2 pF filter and a bleed of about 8 nA
towards avdd. A broken vptat_site line therefore reads above every in-range
count of the part, within about 0.7 ms (an estimate from the bleed current,
not simulated). A grounded line, a site without supply or a site core that
has not started stops the oscillator while the site is selected, and that
conversion reads 0. The local conversions in alternate mode stay valid.

Reading the site
~~~~~~~~~~~~~~~~

The site's vptat is converted by the macro's V-to-I converter and oscillator,
which sit at the macro's temperature. A uniform two-point trim takes out the
site's own gain and offset. When the site is hotter than the macro, the
oscillator's force-mode gain g (its frequency at a fixed input against its
value at 27 C) no longer cancels, and the site reads g(T_macro) / g(T_site) - 1
of its frequency as error, about 0.25 % per C at 125 C. The lower threshold
therefore carries a curvature term (a PTAT sink of 0.54 uA through 135 kOhm
of rhigh), which flattens g. The site's rows take the macro anywhere from
40 C below the site up to the site's temperature, never below -40 C, at
3.0, 3.3 and 3.6 V.

- g's largest 40 C step is 0.188 % in the transistor runs of ``force_drift``
  (ss_cold, 85 to 125 C) and 0.189 % in the model over every step from -40
  to 125 C (rows ``gain_step_transistors`` and ``gain_step``). The model's g
  lies within 0.041 % of the transistor runs' (row ``gain_model_match``).
- With mismatch the site errs by at most 1.98 C from 30 to 125 C (ff_hot
  sample 3) and 2.14 C from -40 to 30 C (rows ``site_trim_error_hot`` and
  ``site_trim_error_cold``, model). The gradient's own share reaches 2.48 C
  at the hot end, because the samples tilt g by up to 0.38 % over 40 C.
- With the site 40 C above a macro at 85 C the model's site frequency is
  0.022 % below the transistor run's (row ``site_model_match``).

Trim procedure
--------------

Each core is trimmed by its own straight line, because the local core and
the site are separate instances with their own mismatch. The tester reads
one 100 us conversion of each site at 30 C and at 110 C, with the whole part
at the insertion's temperature and avdd at 3.3 V (alternate = 1 gives both
sites in one pass, and count_site tells them apart), and fits both pairs:

::

   python3 -m snaptherm.trim fit insertions.txt -o part.trim
   python3 -m snaptherm.trim read part.trim local:2176 site:2150

The insertion file holds one ``reading = TEMP_C SITE COUNT`` line for each
site at each insertion, in any order, with SITE ``local`` or ``site``. The
trim file (``format_version = 2``) holds ``local_gain_counts_per_c``,
``local_offset_counts``, ``site_gain_counts_per_c`` and
``site_offset_counts``. A reading is T = (count - offset) / gain with the
pair of its own site, which ``read`` takes as ``local`` or ``site`` or as the
count_site value 0 or 1. A version 1 trim file of a single site is read as
the local pair and refuses a site count. The model's error after this trim,
read at 3.0, 3.3 and 3.6 V, is the figure of rows ``trim_error_hot`` and
``trim_error_cold`` (local) and ``site_trim_error_hot`` and
``site_trim_error_cold`` (site).

Without a trim the count cannot be read as a temperature. Read through the
fixed coefficients of a typical part (the model at tt without mismatch), the
error over -40 to 125 C is 1.8 to 20 C over the eight tt samples, 51 to 78 C
at ss_cold and 72 to 110 C at ff_hot (row ``untrimmed_error``, model). At tt
it is the spread of vptat, whose 3 % sigma is about 9 C at 300 K. At ss and
ff the corner's rppd, rhigh and cap_cmim move the frequency by about -18 and
+24 %, which reads as 55 to 70 C, and the samples' spread adds to that. Both are
gain and offset errors, which the two-point trim takes out.

Performance
-----------

The table holds every row of the specification and of the project, with its
limit and its least, typical and greatest figure over the corners (tt at
3.3 V and 27 C, ss_cold at 3.0 V and -40 C with slow passives, ff_hot at
3.6 V and 125 C with fast passives) and, where the row has them, eight
fixed-seed mismatch samples a corner. Typ is the tt figure, or the median of
the tt samples or temperatures where the row has no single tt figure. The
source column says what was simulated:

- drawn cells extracted: the whole sensor in ngspice with the four drawn
  cells (PTAT core, thresholds, V-to-I converter and oscillator core) from
  their extracted netlists, shortened as the README describes, the
  schematics of the regulator and level shifters, and the counter as RTL
  through d_cosim where the bench needs it.
- extracted PTAT core and thresholds, extracted converter: a block bench
  with those cells from the same netlists and the rest on schematics.
- schematic: a block bench on schematics.
- extracted core, extracted PTAT core, extracted thresholds, extracted
  converter: one drawn cell alone, from Magic's netlist as it is, in its own
  configuration (``signoff/snaptherm_osc.toml``, ``_ptat``, ``_refs``,
  ``_vi``).
- model: the Python model (``snaptherm/model.py``), whose parameters come
  from block runs and core runs with the drawn cells extracted, at the same
  corner and sample. The repeatability is an estimate from .noise.
- RTL, Icarus and routed counter: the counter's testbench and its run
  through the kit's stock OpenROAD flow.

Every figure comes from the .ci/run on a clean clone of commit 5d0ffe4 (all five sign-off configurations ended SIGNOFF PASS).

.. include:: datasheet_rows.rst

The table and the four plots below are generated by ``make datasheet``
(``scripts/datasheet_table.py`` and ``scripts/datasheet_plots.py``) from
that run's values.

Count against temperature at each corner, the model at 3.3 V:

.. image:: datasheet_count.png
   :alt: count against temperature

Error after the trim against temperature for every mismatch sample, the
model at 3.3 V. The rows take the worst of 3.0, 3.3 and 3.6 V.

.. image:: datasheet_trim_error.png
   :alt: error after trim against temperature

Error of the site after its own trim against the site's temperature, with
the macro at the site's temperature and 20 and 40 C below it, the model at
3.3 V without mismatch. The rows take the worst of 3.0, 3.3 and 3.6 V, every
5 C of gradient and the mismatch samples.

.. image:: datasheet_site_error.png
   :alt: site error after trim against its temperature

Force-mode frequency against the force voltage, each corner at its own
supply and temperature (bench ``force_lin``):

.. image:: datasheet_force.png
   :alt: force-mode frequency against force voltage

Row ``force_linearity`` is the largest deviation from the least-squares line
through the eight steps from 0.7 to 1.4 V, in % of that line's span.

Conversion counter
------------------

The counter (``rtl/snaptherm_counter.sv``) goes through the kit's stock
OpenROAD flow on sg13g2_stdcell (``scripts/counter_flow``). clk_ref is
constrained at 20 MHz and osc at 40 MHz, asynchronous to each other. The
clock crossings and the asynchronous inputs are bounded by one destination
period without hold checks. The slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) corners are timed with a 5 % derate.

In the same run the routed counter has 375 cells without fill (7074 um2 in
a core of 18877 um2 and a die of 30415 um2). The worst setup slack is
18.76 ns (slow corner; 19.19 ns fast) and the worst hold slack 0.095 ns
(fast corner; 0.374 ns slow). The detailed router reports no DRC
violations and no net has an antenna violation after routing. The flow took
96 s of wall time in a run outside CI with the same RTL.

High-voltage gates
------------------

The kit rates sg13_hv at a gate voltage of 3.3 V for L of at least 0.6 um
(NMOS) or 0.5 um (PMOS). At the top of the supply range, 3.6 V, every device
whose gate sees all of avdd is 0.3 V over that rating. The list below comes
from a simulation of the whole sensor at ff and 3.6 V (``make hv_gates``
on commit 4b2c4ca, schematics, 6.3 CPU-minutes). It was not run again
after the PTAT core's 4 : 32 units and the drawn cells, which left every
sg13_hv device's size as it was.

.. include:: datasheet_hv_gates.rst

Limitations
-----------

We list here what the figures above do not show or leave open.

- The regulator and the level shifters are not drawn and are simulated on
  their schematics, with the wires between blocks as estimated loads, and
  the macro's top level is not drawn. Its layout
  must keep the analog and digital ground wiring apart inside the macro and
  join them at one point, to avoid injection pulling by the 20 MHz
  reference. ``make pull_sweep`` (schematic with the extracted core, tt,
  run once on commit fb809b0, before the level-up shifter's and the
  bandgap's resizing) found no lock in steps of 0.1 mV of force with that
  wiring, and a lock range of 0.48 % (1.45 K) with 1 mV at 20 MHz on vh;
  the design notes, section Injection pulling by the reference, hold the
  cases.
- The 3-sigma repeatability of one conversion, a stretch row, is an
  estimate from .noise and quantisation: 0.290 C at ss_cold in the run of
  5d0ffe4. Over the ss_cold mismatch samples, which the row does not judge,
  it was 0.274 to 0.306 C in the run of 4b2c4ca, before the drawn cells. Quantisation of
  0.5 count rms alone gives 0.27 C at ss_cold, so little margin is left.
  Counting both edges of osc would halve it but needs a 13-bit count.
- At 3.6 V every device in the table of high-voltage gates is up to 0.3 V
  over the kit's 3.3 V rating. Two transients go further. On a test_force
  edge the level-up shifter's latch node is kicked about 0.3 V below ground
  for under a nanosecond (up to 3.98 V on its pull-ups at ff, -40 C). After
  a 1 us supply ramp at ff and -40 C, vh overshoots and vreg reached 3.58 V
  for about 0.7 us (``make hv_gates`` on commit 477ac2e), so the core's
  drivers see up to 3.85 V once at power-up (the listing above).
- The model's supply ends are linear in the supply around 3.3 V, and the
  error before trim uses fixed coefficients of a typical part from the
  model at tt.
- The model takes the site's vptat from block runs of its instance with the
  whole block chain at the site's temperature, so the line input's bleed
  (about 0.2 mV through R_P) sits at the site's temperature too. The
  transistor check of the site's reading (row ``site_model_match``) is one
  point, tt at 85 and 125 C, without mismatch.
- The curvature term raises vl's source resistance to about 240 kOhm, so vl
  settles with about 1.9 us against its 8 pF. In alternate mode the local
  conversion next to a grounded site line now reads 0.064 % of frequency
  (about 0.2 C) from the one next to a working site (row
  ``alternate_local_frequency_shift``, limit 0.1 %, tt), against 0.016 %
  before. Row ``startup`` (5.4 to 6.0 us) takes the first period from
  which every period stays within 2 % of the median of the last ten periods
  of a 7 us run from the start of the 1 us supply ramp. The oscillator runs
  earlier, and vl is still settling at 7 us, so a conversion that begins
  soon after the supply ramp reads low. The counter discards only the first
  conversion after reset.
- The stepped supply points of ``supply_sense`` and ``force_drift`` read
  about 0.04 % above points started from their own operating point, because
  the step kicks the bandgap's start-up node.
- A 3 MHz oscillator reads 0 or its exact count, depending on the phase of
  its first edge. A torn count is never published.
- The routed counter has no metal fill. The flow's KLayout DRC reports only
  density rules on the block, which the fill of the chip must meet.
