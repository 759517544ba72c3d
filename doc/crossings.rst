Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of the
specification's ranges, with ``make crossings`` on commit 30e3894 (schematic
of every block, the oscillator core with its wire-load estimates removed).
The corners are defined in ``benches/explore/explore.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Passives
     - Supply
     - Temperature
   * - ss_cold
     - ss
     - wcs
     - 3.0 V
     - -40 C
   * - ss_hot_low
     - ss
     - wcs
     - 3.0 V
     - 125 C
   * - ff_hot_low
     - ff
     - bcs
     - 3.0 V
     - 125 C
   * - ff_cold_high
     - ff
     - bcs
     - 3.6 V
     - -40 C
   * - ss_fast_passives
     - ss
     - bcs
     - 3.0 V
     - -40 C
   * - ff_slow_passives
     - ff
     - wcs
     - 3.6 V
     - 125 C

The benches were bandgap_op, vi_loop, reg_loop, comparator, osc_core and
sequencing. No run failed and every row that they print was met at every
crossing, so no case was added as a row. The rows as printed:

.. code-block:: text

   row bandgap_collector, met on the schematic: 1.29399 V (at most 1.5) at ss_cold
   row bandgap_collector, met on the schematic: 1.30246 V (at most 1.5) at ff_cold_high
   row bandgap_collector, met on the schematic: 1.30975 V (at most 1.5) at ss_fast_passives
   row bandgap_collector, met on the schematic: 1.42871 V (at most 1.5) at ff_slow_passives
   row bandgap_collector, met on the schematic: 1.43679 V (at most 1.5) at ss_hot_low
   row bandgap_collector, met on the schematic: 1.44856 V (at most 1.5) at ff_hot_low
   row bandgap_vce_max, met on the schematic: 0.815518 V (at most 1.2) at ss_hot_low
   row bandgap_vce_max, met on the schematic: 0.836228 V (at most 1.2) at ff_slow_passives
   row bandgap_vce_max, met on the schematic: 0.837912 V (at most 1.2) at ff_hot_low
   row bandgap_vce_max, met on the schematic: 0.991368 V (at most 1.2) at ss_fast_passives
   row bandgap_vce_max, met on the schematic: 0.993607 V (at most 1.2) at ff_cold_high
   row bandgap_vce_max, met on the schematic: 1.00252 V (at most 1.2) at ss_cold
   row bandgap_vce_min, met on the schematic: 0.448126 V (at least 0.3) at ss_cold
   row bandgap_vce_min, met on the schematic: 0.463446 V (at least 0.3) at ff_cold_high
   row bandgap_vce_min, met on the schematic: 0.470742 V (at least 0.3) at ss_fast_passives
   row bandgap_vce_min, met on the schematic: 0.585507 V (at least 0.3) at ff_hot_low
   row bandgap_vce_min, met on the schematic: 0.597028 V (at least 0.3) at ss_hot_low
   row bandgap_vce_min, met on the schematic: 0.597413 V (at least 0.3) at ff_slow_passives
   row bandgap_vh_flat, met on the schematic: 2.09 mV (at most 5) at ff_cold_high
   row bandgap_vh_flat, met on the schematic: 2.1 mV (at most 5) at ff_hot_low
   row bandgap_vh_flat, met on the schematic: 2.12 mV (at most 5) at ss_fast_passives
   row bandgap_vh_flat, met on the schematic: 3.1 mV (at most 5) at ff_slow_passives
   row bandgap_vh_flat, met on the schematic: 3.1 mV (at most 5) at ss_cold
   row bandgap_vh_flat, met on the schematic: 3.1 mV (at most 5) at ss_hot_low
   row bandgap_vh_spread, met on the schematic: 1.08352 V (at least 0.98, at most 1.12) at ss_fast_passives temp=27 sample 2; 8 values from 1.0205 to 1.0835
   row bandgap_vh_spread, met on the schematic: 1.0837 V (at least 0.98, at most 1.12) at ff_hot_low temp=27 sample 2; 8 values from 1.0203 to 1.0837
   row bandgap_vh_spread, met on the schematic: 1.08371 V (at least 0.98, at most 1.12) at ff_cold_high temp=27 sample 2; 8 values from 1.0203 to 1.0837
   row bandgap_vh_spread, met on the schematic: 1.09258 V (at least 0.98, at most 1.12) at ss_cold temp=27 sample 2; 8 values from 1.0288 to 1.0926
   row bandgap_vh_spread, met on the schematic: 1.09258 V (at least 0.98, at most 1.12) at ss_hot_low temp=27 sample 2; 8 values from 1.0288 to 1.0926
   row bandgap_vh_spread, met on the schematic: 1.09279 V (at least 0.98, at most 1.12) at ff_slow_passives temp=27 sample 2; 8 values from 1.0286 to 1.0928
   row bandgap_vptat, met on the schematic: 1.00046 V (at least 0.95, at most 1.05) at ss_cold temp=27
   row bandgap_vptat, met on the schematic: 1.00046 V (at least 0.95, at most 1.05) at ss_hot_low temp=27
   row bandgap_vptat, met on the schematic: 1.00047 V (at least 0.95, at most 1.05) at ff_slow_passives temp=27
   row bandgap_vptat, met on the schematic: 1.0006 V (at least 0.95, at most 1.05) at ff_hot_low temp=27
   row bandgap_vptat, met on the schematic: 1.00061 V (at least 0.95, at most 1.05) at ss_fast_passives temp=27
   row bandgap_vptat, met on the schematic: 1.00064 V (at least 0.95, at most 1.05) at ff_cold_high temp=27
   row bandgap_vptat_spread, met on the schematic: 1.13522 V (at least 0.8, at most 1.2) at ss_fast_passives temp=27 sample 2; 8 values from 0.93644 to 1.1352
   row bandgap_vptat_spread, met on the schematic: 1.13637 V (at least 0.8, at most 1.2) at ff_hot_low temp=27 sample 2; 8 values from 0.93632 to 1.1364
   row bandgap_vptat_spread, met on the schematic: 1.1364 V (at least 0.8, at most 1.2) at ff_cold_high temp=27 sample 2; 8 values from 0.93636 to 1.1364
   row bandgap_vptat_spread, met on the schematic: 1.13734 V (at least 0.8, at most 1.2) at ss_cold temp=27 sample 2; 8 values from 0.93601 to 1.1373
   row bandgap_vptat_spread, met on the schematic: 1.13734 V (at least 0.8, at most 1.2) at ss_hot_low temp=27 sample 2; 8 values from 0.93601 to 1.1373
   row bandgap_vptat_spread, met on the schematic: 1.13858 V (at least 0.8, at most 1.2) at ff_slow_passives temp=27 sample 2; 8 values from 0.93592 to 1.1386
   row comparator_delay, met on the schematic: 2.49938 ns (at most 3.5) at ff_cold_high
   row comparator_delay, met on the schematic: 2.54847 ns (at most 3.5) at ss_cold
   row comparator_delay, met on the schematic: 2.6267 ns (at most 3.5) at ss_fast_passives
   row comparator_delay, met on the schematic: 3.002 ns (at most 3.5) at ff_slow_passives
   row comparator_delay, met on the schematic: 3.08624 ns (at most 3.5) at ff_hot_low
   row comparator_delay, met on the schematic: 3.14951 ns (at most 3.5) at ss_hot_low
   row comparator_fixed_delay, met on the schematic: 1.51019 ns (at most 2.5) at ff_cold_high
   row comparator_fixed_delay, met on the schematic: 1.55061 ns (at most 2.5) at ss_fast_passives
   row comparator_fixed_delay, met on the schematic: 1.58598 ns (at most 2.5) at ss_cold
   row comparator_fixed_delay, met on the schematic: 1.90815 ns (at most 2.5) at ff_hot_low
   row comparator_fixed_delay, met on the schematic: 2.07196 ns (at most 2.5) at ss_hot_low
   row comparator_fixed_delay, met on the schematic: 2.22222 ns (at most 2.5) at ff_slow_passives
   row force_hv_dvdd_first, met on the schematic: 0.00888085 V (at most 0.3) at ff_hot_low
   row force_hv_dvdd_first, met on the schematic: 0.008972964 V (at most 0.3) at ff_slow_passives; 2 values from 0.008973 to 0.008973
   row force_hv_dvdd_first, met on the schematic: 0.0116122 V (at most 0.3) at ss_hot_low; 2 values from 0.011612 to 0.011612
   row force_hv_dvdd_first, met on the schematic: 0.012861 V (at most 0.3) at ff_cold_high; 2 values from 0.012861 to 0.012861
   row force_hv_dvdd_first, met on the schematic: 0.01590072 V (at most 0.3) at ss_cold; 2 values from 0.015901 to 0.015901
   row force_hv_dvdd_first, met on the schematic: 0.0160048 V (at most 0.3) at ss_fast_passives; 2 values from 0.016005 to 0.016005
   row force_hv_without_dvdd, met on the schematic: 1.11706e-05 V (at most 0.3) at ff_cold_high; 2 values from 1.1171e-05 to 1.1171e-05
   row force_hv_without_dvdd, met on the schematic: 1.118284e-05 V (at most 0.3) at ss_fast_passives; 2 values from 1.1183e-05 to 1.1183e-05
   row force_hv_without_dvdd, met on the schematic: 1.11829e-05 V (at most 0.3) at ss_cold; 2 values from 1.1183e-05 to 1.1183e-05
   row force_hv_without_dvdd, met on the schematic: 1.93886e-05 V (at most 0.3) at ff_hot_low; 2 values from 1.9389e-05 to 1.9389e-05
   row force_hv_without_dvdd, met on the schematic: 2.05995e-05 V (at most 0.3) at ff_slow_passives; 2 values from 2.0599e-05 to 2.06e-05
   row force_hv_without_dvdd, met on the schematic: 2.12573e-05 V (at most 0.3) at ss_hot_low; 2 values from 2.1257e-05 to 2.1257e-05
   row level_down_duty, met on the schematic: 51.0489 % (at least 45, at most 55) at ff_slow_passives
   row level_down_duty, met on the schematic: 51.0505 % (at least 45, at most 55) at ff_hot_low
   row level_down_duty, met on the schematic: 51.0981 % (at least 45, at most 55) at ss_hot_low
   row level_down_duty, met on the schematic: 51.174 % (at least 45, at most 55) at ff_cold_high
   row level_down_duty, met on the schematic: 51.4013 % (at least 45, at most 55) at ss_fast_passives
   row level_down_duty, met on the schematic: 51.405 % (at least 45, at most 55) at ss_cold
   row osc_core_frequency, met on the schematic: 17.3083 MHz (at least 14, at most 26) at ss_hot_low
   row osc_core_frequency, met on the schematic: 17.9642 MHz (at least 14, at most 26) at ff_slow_passives
   row osc_core_frequency, met on the schematic: 18.3188 MHz (at least 14, at most 26) at ss_cold
   row osc_core_frequency, met on the schematic: 19.9697 MHz (at least 14, at most 26) at ff_hot_low
   row osc_core_frequency, met on the schematic: 20.7087 MHz (at least 14, at most 26) at ss_fast_passives
   row osc_core_frequency, met on the schematic: 21.471 MHz (at least 14, at most 26) at ff_cold_high
   row osc_core_linearity, met on the schematic: 0.126446 % of span (at most 0.7) at ss_hot_low
   row osc_core_linearity, met on the schematic: 0.14104 % of span (at most 0.7) at ff_slow_passives
   row osc_core_linearity, met on the schematic: 0.169108 % of span (at most 0.7) at ss_fast_passives
   row osc_core_linearity, met on the schematic: 0.217089 % of span (at most 0.7) at ff_cold_high
   row osc_core_linearity, met on the schematic: 0.305413 % of span (at most 0.7) at ss_cold
   row osc_core_linearity, met on the schematic: 0.484711 % of span (at most 0.7) at ff_hot_low
   row vi_mirror_ratio, met on the schematic: 1.00678 (at least 0.95, at most 1.05) at ss_hot_low sample 8; 8 values from 0.99518 to 1.0068
   row vi_mirror_ratio, met on the schematic: 1.00685 (at least 0.95, at most 1.05) at ff_hot_low sample 8; 8 values from 0.99539 to 1.0069
   row vi_mirror_ratio, met on the schematic: 1.00699 (at least 0.95, at most 1.05) at ss_fast_passives sample 8; 8 values from 0.99372 to 1.007
   row vi_mirror_ratio, met on the schematic: 1.00706 (at least 0.95, at most 1.05) at ff_slow_passives sample 8; 8 values from 0.99497 to 1.0071
   row vi_mirror_ratio, met on the schematic: 1.00728 (at least 0.95, at most 1.05) at ss_cold sample 8; 8 values from 0.99295 to 1.0073
   row vi_mirror_ratio, met on the schematic: 1.00737 (at least 0.95, at most 1.05) at ff_cold_high sample 8; 8 values from 0.99343 to 1.0074
   row vi_phase_margin, met on the schematic: 74.7928 deg (at least 55) at ss_fast_passives temp=125; 3 values from 74.793 to 79.357
   row vi_phase_margin, met on the schematic: 75.5165 deg (at least 55) at ff_hot_low temp=125; 3 values from 75.516 to 80.379
   row vi_phase_margin, met on the schematic: 75.6491 deg (at least 55) at ff_cold_high temp=125; 3 values from 75.649 to 80.548
   row vi_phase_margin, met on the schematic: 79.6713 deg (at least 55) at ss_cold temp=125; 3 values from 79.671 to 85.727
   row vi_phase_margin, met on the schematic: 79.6713 deg (at least 55) at ss_hot_low temp=125; 3 values from 79.671 to 85.727
   row vi_phase_margin, met on the schematic: 80.7606 deg (at least 55) at ff_slow_passives temp=125; 3 values from 80.761 to 87.248
   row vi_supply_rejection, met on the schematic: -120.235 ppm (at least -1000, at most 1000) at ff_slow_passives
   row vi_supply_rejection, met on the schematic: -128.314 ppm (at least -1000, at most 1000) at ss_hot_low
   row vi_supply_rejection, met on the schematic: -180.613 ppm (at least -1000, at most 1000) at ss_cold
   row vi_supply_rejection, met on the schematic: -185.775 ppm (at least -1000, at most 1000) at ff_hot_low
   row vi_supply_rejection, met on the schematic: -228.835 ppm (at least -1000, at most 1000) at ff_cold_high
   row vi_supply_rejection, met on the schematic: -277.887 ppm (at least -1000, at most 1000) at ss_fast_passives

Slow and cold at high supply
----------------------------

The level-up shifter's dvdd detector tripped in force mode at ss, -40 C and
3.6 V of avdd with 1.08 V of dvdd, a case that none of the crossings above
covered (see the design notes). We added it as ``ss_cold_high`` (ss, wcs,
3.6 V, -40 C, dvdd 1.08 V) and ran the same benches there after the
detector was resized, one corner only, with ``signoff sim
benches/explore/explore.toml BENCH --corner ss_cold_high`` on commit
85455aa with the new corner and bench added to the explore configuration.
osc_core, whose own rows now live in
``signoff/snaptherm_osc.toml``, runs here as a bench of
``benches/explore/explore.toml`` on the extracted core and printed
18.561 MHz at 1.0 V and 0.459 % of span.

bandgap_op failed one mismatch run. In sample 6 the ramped transient at
-15 C stopped with a time step too small at 0.83 us, in Q2, so
bandgap_vptat_spread and bandgap_vh_spread gave no value there. The other
seven samples and the other temperatures ran. Whether the core chatters
at start-up in that sample or ngspice only lost the step is not known yet,
and the case is listed in ``signoff/pending``. Every other row was met.
The rows, with the two ngspice messages cut short:

.. code-block:: text

   row bandgap_vptat, met on the schematic: 1.00049 V (at least 0.95, at most 1.05) at ss_cold_high temp=27
   row bandgap_vh_flat, met on the schematic: 3.11 mV (at most 5) at ss_cold_high
   row bandgap_vce_min, met on the schematic: 0.453113 V (at least 0.3) at ss_cold_high
   row bandgap_vce_max, met on the schematic: 1.00254 V (at most 1.2) at ss_cold_high
   row bandgap_collector, met on the schematic: 1.29897 V (at most 1.5) at ss_cold_high
   row bandgap_vptat_spread, not measured: 1 of 8 runs gave no value: at ss_cold_high temp=27 sample 6
   row bandgap_vh_spread, not measured: 1 of 8 runs gave no value: at ss_cold_high temp=27 sample 6
   row comparator_delay, met on the schematic: 2.54686 ns (at most 3.5) at ss_cold_high
   row comparator_fixed_delay, met on the schematic: 1.58919 ns (at most 2.5) at ss_cold_high
   row reg_phase_margin, met on the schematic: 65.3735 deg (at least 55) at ss_cold_high temp=-40; 3 values from 65.374 to 66.909
   row reg_line, met on the schematic: 0.19456 mV (at most 3) at ss_cold_high
   row reg_level, met on the schematic: 2.71778 V (at least 2.6, at most 2.85) at ss_cold_high
   row force_hv_without_dvdd, met on the schematic: 1.26151e-05 V (at most 0.3) at ss_cold_high
   row force_hv_dvdd_first, met on the schematic: 0.0160183 V (at most 0.3) at ss_cold_high; 2 values from 0.016018 to 0.016018
   row force_hv_n_in_force_mode, met on the schematic: 9.75463e-08 V (at most 0.3) at ss_cold_high temp=125; 5 values from 3.8311e-12 to 9.7546e-08
   row level_down_duty, met on the schematic: 51.5473 % (at least 45, at most 55) at ss_cold_high
   row vi_phase_margin, met on the schematic: 79.8549 deg (at least 55) at ss_cold_high temp=125; 3 values from 79.855 to 85.959
   row vi_phase_margin_high_input, met on the schematic: 85.9356 deg (at least 55) at ss_cold_high
   row vi_high_input_slope, met on the schematic: -1.52436 % (at least -5) at ss_cold_high temp=125
   row vi_supply_rejection, met on the schematic: -148.37 ppm (at least -1000, at most 1000) at ss_cold_high
   row vi_mirror_ratio, met on the schematic: 1.00729 (at least 0.95, at most 1.05) at ss_cold_high sample 8; 8 values from 0.99295 to 1.0073

Bandgap at a 10 ns step
-----------------------

The failure of sample 6 was numerical. We ran that sample alone at -15 C
for 3 us at maximum steps of 20, 10 and 1 ns. At every step the core rose
once and smoothly (vb from 0.10 V at 0.6 us to 1.57 V at 0.9 us), with no
chatter, and the 10 and 1 ns runs agreed within 5 mV. Inside the bench the
same transient follows the runs at 27 and -40 C, and there the 20 ns step
was lost during that fast rise. bandgap_op now runs at a 10 ns maximum step.
At tt the bench (ten runs of nine transients each) took 81 CPU-seconds
against 56 at 20 ns, and 163 at 5 ns.

We reran the crossing with the new step, with ``signoff sim
benches/explore/explore.toml bandgap_op --corner ss_cold_high --samples 8``.
Every sample ran to the end and both spread rows were met. The samples at
27 C:

.. list-table::
   :header-rows: 1

   * - Sample
     - vptat (V)
     - vh (V)
   * - 1
     - 0.99945
     - 1.05051
   * - 2
     - 1.13738
     - 1.09259
   * - 3
     - 1.07702
     - 1.07724
   * - 4
     - 0.98607
     - 1.04448
   * - 5
     - 0.98742
     - 1.04606
   * - 6
     - 0.93604
     - 1.02878
   * - 7
     - 1.07091
     - 1.07405
   * - 8
     - 0.96575
     - 1.03204

The bench was also run at the sign-off corners tt, ss_cold and ff_hot
(``signoff sim signoff/snaptherm.toml bandgap_op --corner X``, eight samples
each) and at the other five crossings with eight samples. Every row was met.
At tt every figure that the bench prints agrees with the 20 ns run to the
five digits printed, and at ss_cold the rows are those of the crossing runs
above. The rows at the crossing and at the sign-off corners:

.. code-block:: text

   row bandgap_vptat, met on the schematic: 1.00049 V (at least 0.95, at most 1.05) at ss_cold_high temp=27
   row bandgap_vh_flat, met on the schematic: 3.11 mV (at most 5) at ss_cold_high
   row bandgap_vce_min, met on the schematic: 0.453113 V (at least 0.3) at ss_cold_high
   row bandgap_vce_max, met on the schematic: 1.00254 V (at most 1.2) at ss_cold_high
   row bandgap_collector, met on the schematic: 1.29897 V (at most 1.5) at ss_cold_high
   row bandgap_vptat_spread, met on the schematic: 1.13738 V (at least 0.8, at most 1.2) at ss_cold_high temp=27 sample 2; 8 values from 0.93604 to 1.1374
   row bandgap_vh_spread, met on the schematic: 1.09259 V (at least 0.98, at most 1.12) at ss_cold_high temp=27 sample 2; 8 values from 1.0288 to 1.0926
   row bandgap_vptat, met on the schematic: 1.00093 V (at least 0.95, at most 1.05) at tt temp=27
   row bandgap_vh_flat, met on the schematic: 1.6 mV (at most 5) at tt
   row bandgap_vce_min, met on the schematic: 0.569246 V (at least 0.3) at tt
   row bandgap_vce_max, met on the schematic: 0.958965 V (at most 1.2) at tt
   row bandgap_collector, met on the schematic: 1.35162 V (at most 1.5) at tt
   row bandgap_vptat_spread, met on the schematic: 1.13736 V (at least 0.8, at most 1.2) at tt temp=27 sample 2; 8 values from 0.93654 to 1.1374
   row bandgap_vh_spread, met on the schematic: 1.08725 V (at least 0.98, at most 1.12) at tt temp=27 sample 2; 8 values from 1.0236 to 1.0873
   row bandgap_vptat, met on the schematic: 1.00046 V (at least 0.95, at most 1.05) at ss_cold temp=27
   row bandgap_vh_flat, met on the schematic: 3.1 mV (at most 5) at ss_cold
   row bandgap_vce_min, met on the schematic: 0.448126 V (at least 0.3) at ss_cold
   row bandgap_vce_max, met on the schematic: 1.00252 V (at most 1.2) at ss_cold
   row bandgap_collector, met on the schematic: 1.29399 V (at most 1.5) at ss_cold
   row bandgap_vptat_spread, met on the schematic: 1.13734 V (at least 0.8, at most 1.2) at ss_cold temp=27 sample 2; 8 values from 0.93601 to 1.1373
   row bandgap_vh_spread, met on the schematic: 1.09258 V (at least 0.98, at most 1.12) at ss_cold temp=27 sample 2; 8 values from 1.0288 to 1.0926
   row bandgap_vptat, met on the schematic: 1.00064 V (at least 0.95, at most 1.05) at ff_hot temp=27
   row bandgap_vh_flat, met on the schematic: 2.09 mV (at most 5) at ff_hot
   row bandgap_vce_min, met on the schematic: 0.585694 V (at least 0.3) at ff_hot
   row bandgap_vce_max, met on the schematic: 0.847392 V (at most 1.2) at ff_hot
   row bandgap_collector, met on the schematic: 1.45804 V (at most 1.5) at ff_hot
   row bandgap_vptat_spread, met on the schematic: 1.1364 V (at least 0.8, at most 1.2) at ff_hot temp=27 sample 2; 8 values from 0.93636 to 1.1364
   row bandgap_vh_spread, met on the schematic: 1.08371 V (at least 0.98, at most 1.12) at ff_hot temp=27 sample 2; 8 values from 1.0203 to 1.0837

After the drawn signal path
---------------------------

The PTAT core's 4 : 32 units and the drawn PTAT core, thresholds and V-to-I
converter change the two block benches that lean on them, so bandgap_op and
vi_loop were run again at the seven crossings above (``signoff sim`` with
``benches/explore/explore.toml`` on commit a900434, every drawn cell from the
netlist that the whole sensor simulates). No run failed and all 91 rows that
they print were met. The tightest figures:

- vi_phase_margin: 71.5 deg at ss_fast_passives, 125 C (limit 55).
- bandgap_collector: 1.449 V at ff_hot_low (limit 1.5).
- bandgap_vce_min: 0.476 V at ss_cold (limit 0.3).
- bandgap_vptat_sigma: 19.3 to 19.4 mV at every crossing (limit 44.5 mV).

The other benches of the table above were not run again.

Supply ramp
-----------

``startup`` runs at the crossings as well, since it prints the largest VCE
of any npn13G2 of both PTAT cores over the 1 us supply ramp and 6 us of
running (row ``bandgap_vce_ramp``, at most 1.4 V). We ran it at the seven
crossings and at two more cold cases, tt and ff transistors at -40 C with
3.6 and 3.0 V (``signoff sim`` on the tree of commit 5d0ffe4, ss_cold with
``signoff/snaptherm.toml`` and the others with
``benches/explore/explore.toml``, the whole sensor with every drawn cell
extracted).
Every row that it prints was met (startup, bandgap_vce_ramp,
reg_startup_low, reg_startup_high and site_startup). Before the cascode
bias got its capacitor (circuits of commit cc280fe) the same bench missed
the VCE row at ss_cold and ss_cold_high, and at tt (design notes, Collector
voltage during the supply ramp).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest VCE, V
     - Before, V
     - startup, us
   * - ss_cold
     - 1.097
     - 1.690
     - 6.02
   * - ss_hot_low
     - 0.889
     - not run
     - 6.30
   * - ff_hot_low
     - 0.928
     - not run
     - 5.93
   * - ss_cold_high
     - 1.242
     - 1.770
     - 5.89
   * - ff_cold_high
     - 1.276
     - not run
     - 4.88
   * - ss_fast_passives
     - 1.072
     - not run
     - 5.69
   * - ff_slow_passives
     - 1.023
     - not run
     - 6.10
   * - tt, 3.6 V, -40 C
     - 1.259
     - not run
     - 5.67
   * - ff, bcs, 3.0 V, -40 C
     - 1.111
     - not run
     - 5.60
