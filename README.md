# snaptherm

snaptherm is a temperature-to-frequency sensor macro on IHP SG13G2 for the power
stage of a motor-drive chip. A stacked-VBE bandgap gives a PTAT voltage and two
thresholds. A V-to-I converter turns the PTAT voltage into a current that
charges and discharges a MIM capacitor between the thresholds, so the
oscillator frequency rises with absolute temperature. A counter counts the
oscillator over 100 us of a 20 MHz reference. In force mode the converter
takes its input from the force pin instead, so a tester sees the oscillator's
own gain and drift. A second copy of the PTAT core (the site) sits beside the
power device, up to 1 mm away, and the counter reads it, the local core, or
both in turn.

```
            [site: PTAT core] ── four 1 mm lines: site_avdd, site_vss, site_rp_return, site_vptat ──┐
                                                                                   [2 pF, bleed] ─┤ vptat_site
 avdd ─┬─> [PTAT core + refs] ──vptat──> [site select] <──────────────────────────────────────────┘
       │         │ vh vl  ibias               │ vsel
       │         │                   force ─> [force select] ─vin─> [V-to-I: Miller op-amp,   ich, idis,
       │         │                              ▲      ▲            hv follower, rppd R,     icmp_h, icmp_l
       │         │                   site_hv(_n)    force_hv(_n)    cascoded mirrors] ───────────┐
       │         v                              │      │                                         v
       │   [oscillator core: steering switches, cap_cmim + Rs, 2 comparators, SR latch] ─osc_hv─> [level down]
 dvdd ─┴── site_sel, test_force ─> [2 x level up]                                                │ osc
           clk_ref, rst_n, test_clkout, site, alternate ─> [conversion counter, RTL] <───────────┘
                                                  │ count[11:0], done, clk_test, site_sel, count_site
```

## Results

The tables below are the ones that `signoff run` wrote
(`build/signoff/NAME/spec/table.md`) in the `.ci/run` on a clean clone of
commit 5d0ffe4 on the 8-core machine, which ended SIGNOFF PASS for all five
configurations. What each row simulated:

- The whole-sensor benches (sweep, sense, supply_sense, force_drift,
  force_lin, startup, supply, site_faults, site_alternate, site_gradient),
  the model's block and core runs and the block benches bandgap_op,
  bandgap_startup, vi_loop and reg_loop simulate the four drawn cells (PTAT
  core, thresholds, V-to-I converter and oscillator core) from their
  extracted netlists, shortened as described under Blocks. Every
  whole-sensor deck and the model's core runs hold the site as well, a second
  instance of the same shortened PTAT netlist. The regulator, the level
  shifters and the site's line input are schematics, so signoff's Status
  column says "on the schematic" for every row whose bench holds one of them,
  and "met" alone where every block is drawn.
- The comparator rows use the comparator, its bias and latch gate as cells of
  their own, taken from the core's schematic. sequencing,
  comparator_offset and mismatch_devices simulate schematics.
- The four cells' own configurations simulate each cell alone from Magic's
  netlist as it is, after DRC and LVS.
- The rows model_match, trim_error_hot, trim_error_cold, untrimmed_error,
  site_trim_error_hot, site_trim_error_cold, site_gradient_share_*, gain_step,
  model_sample_frequency, resolution and repeatability are figures of the
  Python model (below), whose parameters come from block runs and core runs
  at the same corner and sample; repeatability is an estimate from .noise.
  The model holds the site as well: its own vptat from block runs of its
  instance, read through the macro's converter and core.

The force-mode gain g, the frequency at 1.0 V on the converter's input over
its value at 27 C and 3.3 V, no longer bows: the lower threshold carries a
curvature term (a PTAT sink of 0.54 uA through 135 kOhm of rhigh), and
force_drift's g at -40, 0, 85 and 125 C is +0.115, +0.078, -0.048 and
+0.102 % at tt (-0.73, -0.14, -0.08 and -0.32 % before). Its largest 40 C
step is 0.188 % in the transistor runs (row gain_step_transistors, ss_cold)
and 0.189 % in the model over every 40 C step from -40 to 125 C (row
gain_step), and the model's g lies within 0.041 % of the transistor runs'
at the five temperatures (row gain_model_match). force_drift itself fell
from 0.98 to 0.32 % (ss_cold). The same term took the local error after trim
to at most 0.73 C from 30 to 125 C and 2.21 C from -40 to 30 C over the
samples (rows trim_error_hot and trim_error_cold).

The site reads 15.69 MHz at 27 C at ss_cold and 23.59 MHz at ff_hot (row
site_sense_frequency), 0.13 % above the local core at the same
temperature, from the drop of R_P's return line and the bleed, both PTAT
(row site_local_difference). With its vptat line open the frequency lies 13 %
(ss_cold) to 31 % (tt) above force mode at 1.55 V, the top of every in-range
reading (row site_open_line), and with the line grounded or the site's supply
broken the V-to-I output stays at 12 to 46 mV, about 1 MHz, where the counter
reads 0 (rows site_grounded_line and site_unpowered). In alternate mode at tt
the site's conversion reads 94 and the local one 95, and with the site's line
grounded the site reads 0 and the local count 94, its mean frequency over the
window 0.064 % from the one next to a working site (rows alternate_*; 0.016 %
before the curvature term, whose vl settles more slowly). The site adds
51 uA to the supply (0.721 mA at tt, row supply_current).

The model reads the site through its own trim at 30 and 110 C with the macro
anywhere from 40 C below the site up to the site's temperature: at most
1.98 C from 30 to 125 C (ff_hot sample 3) and 2.14 C from -40 to 30 C of the
site over every sample, supply and gradient (rows site_trim_error_hot and
site_trim_error_cold). The gradient's own share of that is up to 2.48 C at
the hot end over the samples (row site_gradient_share_hot) and 0.91 C
(tt), 0.54 C (ss_cold) and 1.52 C (ff_hot) for the parts without mismatch:
the samples' mismatch tilts g by up to 0.38 % over a 40 C step. With the site
40 C above the macro at 85 C its frequency is 11.786 % above the local one in
the transistor run (row site_hot_frequency) and 11.761 % in the model, 0.022 %
apart (row site_model_match).

The delta-VBE pairs are built from 4 : 32 repeated npn13G2 units, so vptat at
27 C spreads by 29.8 mV sigma (3.0 %) over the eight samples at each corner
(row bandgap_vptat_sigma), and the model's 27 C frequency of every sample
stays within 15.13 to 24.78 MHz over the three corners (row
model_sample_frequency). Without a trim the count reads 1.8 to 20 C off over
the tt samples, 51 to 78 C at ss_cold and 72 to 110 C at ff_hot (row
untrimmed_error, whose Worst column shows its least figure because the row
has no limit). At tt that is the spread of vptat; at ss and ff the corner's
rppd, rhigh and cap_cmim move the frequency by about -18 and +24 %. The
two-point trim takes both out.

Both PTAT cores keep every npn13G2 at or below 1.10 V of VCE over the 1 us
supply ramp and 6 us of running (row bandgap_vce_ramp, ss_cold, and 1.03 V
at tt), against a BVCEO of 1.4 V. A 3.5 pF capacitor on the cascode bias
holds it back until the core's bases are up, since a cascode whose
transistor is still off lets the collector rise to its gate less one
threshold. At the operating point the largest VCE is 1.00 V (row
bandgap_vce_max), and at the crossings of supply and temperature the ramp
reaches at most 1.28 V (`doc/crossings.rst`).

The core runs from its own regulated supply (vreg, 2.72 V), which keeps the
sensing frequency's supply shift at most 0.083 % (row sense_supply_shift,
ss_cold at 125 C, with the supply stepped within one run). The regulator's
pass device is 120 um wide, so its line change stays under 3 mV with the
bandgap's mismatch on vh (row reg_line_mismatch). The sensing benches,
force_lin and the conversions start from the settled operating point, with a
starting guess for every node in `benches/settled_start.inc`; startup
simulates the supply ramp. Where Newton's method fails the decks find the
operating point with a 6 us transient from a supply ramp, which signoff
reports in a note. Mismatch rows run eight fixed-seed samples. The planted
faults are caught: a Miller capacitor written and drawn 2.6 um on a side
(`tests/faults/miller_cap_slip.patch`) by vi_phase_margin_drawn in the
converter's own configuration, an R_P segment written and drawn 12.05 um
long instead of 21.05 um (`tests/faults/vptat_resistor_slip.patch`) by the
model's resolution row, a missing via in the drawn latch
(`tests/faults/latch_via_missing.patch`) by LVS, and a restart on a change of
test_force, alternate or site that leaves the conversion's discard flag clear
(`tests/faults/restart_without_discard.patch`) by counter_bench. A pytest
case checks that every fault patch applies exactly, without offset or fuzz.
The 3-sigma repeatability, a stretch row, is met at every corner (0.290 C at
ss_cold). The counter rows come from the Icarus testbench and from the routed
counter (375 cells, a die of 30415 um2, worst setup slack 18.76 ns and hold
slack 0.095 ns at the slow and fast corners with a 5 % derate, no routing or
DRC violations). `signoff/pending` lists only the CI's CPU time, which is
over its 200 CPU-minute budget.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole sensor, 5 us conversion at 27 C (14 to 26 MHz) | at least 70, at most 130 | 94 | counts | tt | 94 | 94 | met on the schematic |
| whole sensor, 5 us conversions at -40, 27 and 125 C: smallest rise of the count between neighbours | at least 1 | 17 | counts | ss_cold | 17 | 27 | met on the schematic |
| sensing frequency at 27 C, extracted core | at least 14, at most 26 | 15.669 | MHz | ss_cold temp=27 | 15.669 | 23.554 | met on the schematic |
| force mode at 1.0 V: largest deviation from its own 27 C frequency over -40 to 125 C and 3.0 to 3.6 V, extracted core | at most 2 | 0.3211 | % | ss_cold | 0.1562 | 0.3211 | met on the schematic |
| force-mode drift, stretch goal, extracted core | at most 1 | 0.3211 | % | ss_cold | 0.1562 | 0.3211 | met on the schematic (stretch) |
| force mode from 0.7 to 1.4 V: largest deviation from a straight line | at most 1 | 0.5892 | % of span | ss_cold | 0.116 | 0.5892 | met on the schematic |
| oscillator running, from the start of a 1 us supply ramp | at most 20 | 6.022 | us | ss_cold | 5.4183 | 6.022 | met on the schematic |
| analog supply current, running, at 27 C | at most 1.1 | 0.72056 | mA | tt temp=27 | 0.72056 | 0.72056 | met on the schematic |
| V-to-I loop phase margin, worst over 0.7 to 1.4 V input | at least 55 | 72.201 | deg | ff_hot temp=125 | 72.201 | 82.774 | met |
| bandgap core leaves its zero-current state on every supply ramp of the bench | at least 1 | 1 | 1 = started | tt temp=-40 | 1 | 1 | met |
| 5 us transistor conversions at -40, 27 and 125 C against the model | at most 2 | 0.828 | counts | ff_hot | 0.556 | 0.828 | met on the schematic |
| error after a two-point trim at 30 and 110 C, from 30 to 125 C, with mismatch | at most 2.5 | 0.72581 | C | ff_hot sample 8 | 0.23476 | 0.72581 | met on the schematic |
| error after a two-point trim at 30 and 110 C, from -40 to 30 C, with mismatch | at most 10 | 2.2096 | C | ss_cold sample 2 | 0.16438 | 2.2096 | met on the schematic |
| error before trim, reported, with mismatch | no limit | 2.0779 | C | tt sample 1 | 1.8327 | 110.47 | measured on the schematic (stretch) |
| temperature step of one count in a 100 us conversion, worst over -40 to 125 C | at most 0.25 | 0.1889 | C/count | ss_cold | 0.13295 | 0.1889 | met on the schematic |
| 3-sigma repeatability of one 100 us conversion, estimate from .noise and quantisation | at most 0.3 | 0.29026 | C | ss_cold | 0.21899 | 0.29026 | met on the schematic (stretch) |
| self-checking counter bench around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| outputs that stay unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack at the slow and fast corners with a 5% derate, routed | at least 0 | 18.763 | ns | tt | 18.763 | 18.763 | met |
| worst hold slack at the slow and fast corners with a 5% derate, routed | at least 0 | 0.0949 | ns | tt | 0.0949 | 0.0949 | met |
| routing and DRC violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| sensing frequency at 3.0 and 3.6 V against 3.3 V: a part trimmed at 3.3 V and read anywhere in 3.0 to 3.6 V errs by at most 1 C at the hot end | at most 0.25 | 0.082599 | % | ss_cold temp=125 | 0.058835 | 0.082599 | met on the schematic |
| one comparator, ramp of 24 mV/ns with its tail scaled to match: threshold to output | at most 3.5 | 3.0841 | ns | ff_hot | 2.5485 | 3.0841 | met on the schematic |
| part of the comparator delay that does not scale with the ramp slope, fitted over 12 to 36 mV/ns | at most 2.5 | 1.9126 | ns | ff_hot | 1.586 | 1.9126 | met on the schematic |
| force_hv while avdd is up and dvdd is absent | at most 0.3 | 2.0603e-05 | V | ff_hot | 1.1184e-05 | 2.0603e-05 | met on the schematic |
| force_hv with dvdd up first and test_force low | at most 0.3 | 0.016008 | V | ss_cold | 0.0091273 | 0.016008 | met on the schematic |
| force_hv_n with test_force high, 3.6 V of avdd and the corner's dvdd: the vptat switch stays off in force mode | at most 0.3 | 4.8594e-07 | V | ff_hot temp=125 | 3.8293e-12 | 4.8594e-07 | met on the schematic |
| duty cycle of osc at 19 MHz | at least 45, at most 55 | 51.403 | % | ss_cold | 51.049 | 51.403 | met on the schematic |
| V-to-I loop phase margin at 1.55 V input, above the 1.51 V that vptat reaches at 125 C with mismatch | at least 55 | 72.145 | deg | ff_hot | 72.145 | 82.645 | met |
| slope of the charge current from 1.4 to 1.55 V input against 1.0 to 1.4 V, at 0.3 V below nominal supply and 125 C, where vptat ends with mismatch | at least -5 | -3.2907 | % | ff_hot temp=125 | -3.2907 | -2.2259 | met |
| change of the charge current for a 0.3 V drop of avdd | at least -1000, at most 1000 | -179.24 | ppm | ss_cold | -179.24 | -157.7 | met |
| PTAT output at 27 C | at least 0.95, at most 1.05 | 0.98769 | V | ss_cold temp=27 | 0.98769 | 0.98984 | met |
| span of vh over -40 to 125 C | at most 5 | 2.86 | mV | ff_hot | 1.85 | 2.86 | met |
| least VCE of any core npn13G2 | at least 0.3 | 0.47601 | V | ss_cold | 0.47601 | 0.60575 | met |
| largest VCE of any core npn13G2 at the operating point, against BVCEO of 1.4 V | at most 1.2 | 1.0016 | V | ss_cold | 0.89667 | 1.0016 | met |
| largest VCE of any npn13G2 of both PTAT cores, over the 1 us supply ramp and 6 us of running, against BVCEO of 1.4 V | at most 1.4 | 1.0972 | V | ss_cold | 1.0312 | 1.0972 | met on the schematic |
| highest collector of the core | at most 1.5 | 1.4571 | V | ff_hot | 1.2931 | 1.4571 | met |
| vh at the ramp's up-crossings less vl at its down-crossings: its change over the force steps (0.7 to 1.4 V), which moves with frequency through the ripple on the thresholds | at most 0.1 | 0.0273 | % | ff_hot | 0.012 | 0.0273 | met on the schematic |
| core supply regulator's loop, worst of 100 and 400 uA load | at least 55 | 68.034 | deg | ff_hot temp=125 | 68.034 | 74.89 | met on the schematic |
| change of vreg from 3.3 V to either end of 3.0 to 3.6 V, at 250 uA | at most 3 | 0.088291 | mV | ff_hot | 0.052578 | 0.088291 | met on the schematic |
| core supply at 3.3 V and 250 uA, the level that the core was sized at (2.72 V) | at least 2.6, at most 2.85 | 2.6972 | V | ff_hot | 2.6972 | 2.7171 | met on the schematic |
| VGS difference of two 1/1 um sg13_hv_nmos at 10 uA, about 9 mV sigma with the kit's mismatch | at least 2 | 9.0663 | mV | tt, sigma of 8 samples | 9.0663 | 9.0663 | met |
| VSG difference of two 1/1 um sg13_hv_pmos at 10 uA, about 8.5 mV sigma with the kit's mismatch | at least 1.5 | 8.4923 | mV | tt, sigma of 8 samples | 8.4923 | 8.4923 | met |
| ratio of two 1/10 um rppd in a divider, about 1 % sigma with the kit's mismatch | at least 0.2 | 0.97755 | % | tt, sigma of 8 samples | 0.97755 | 0.97755 | met |
| charge ratio of two 10/10 um cap_cmim, about 0.2 % sigma with the kit's mismatch | at least 0.03 | 0.19373 | % | tt, sigma of 8 samples | 0.19373 | 0.19373 | met |
| VBE difference of two unit npn13G2 at 10 uA, 4.6 to 8 mV sigma from -40 to 125 C with the kit's mismatch | at least 1 | 5.967 | mV | tt, sigma of 8 samples | 5.967 | 5.967 | met |
| upper comparator's input offset: a static offset moves the 464 mV window by at most 3 %, a gain error that the trim takes out; about 4 mV sigma, so a pair or load of the wrong size fails | at least -15, at most 15 | -7.8258 | mV | tt sample 2 | -7.8258 | 4.9278 | met on the schematic |
| lower comparator's input offset, held as the upper one | at least -15, at most 15 | -5.7743 | mV | tt sample 8 | -5.7743 | 3.1836 | met on the schematic |
| temperature error from 30 to 125 C left by both comparators' offset drift after the 30/110 C trim: 0.2 C of the 0.3 C that op-amp and comparator drift may take of the 2.5 C hot trim error | at most 0.2 | 0.065093 | C | tt sample 8 | 0.0046197 | 0.065093 | met on the schematic |
| PTAT output at 27 C: its spread (about 2 % sigma from the 4 : 32 delta-VBE pairs) is a gain error that the trim takes out, and 20 % keeps the untrimmed count of 95 inside 70 to 130 | at least 0.8, at most 1.2 | 0.94584 | V | tt temp=27 sample 7 | 0.94584 | 1.0241 | met |
| sigma of vptat at 27 C over the samples, at most 4.5 % of 0.99 V, so that a 3-sigma part keeps the sensing frequency inside 14 to 26 MHz at ss and ff | at most 0.0445 | 0.029778 | V | ss_cold temp=27, sigma of 8 samples | 0.029587 | 0.029778 | met |
| the model's sensing frequency at 27 C and 3.3 V for every mismatch sample at every corner | at least 14, at most 26 | 15.132 | MHz | ss_cold sample 7 | 15.132 | 24.775 | met on the schematic |
| upper threshold at 27 C, within about 70 mV of its 1.045 V design value: a window error that the trim takes out; about 23 mV sigma, so a broken vh branch fails | at least 0.98, at most 1.12 | 1.0243 | V | tt temp=27 sample 2 | 1.0243 | 1.0539 | met |
| charge over discharge current at 1.0 V input: it sets the duty cycle (49 to 51 % at the limits) and the frequency only to second order; about 0.5 % sigma, so a wrong mirror unit fails | at least 0.95, at most 1.05 | 0.98992 |  | tt sample 2 | 0.98992 | 1.0061 | met |
| change of vreg from 3.3 to 3.0 V at 400 uA, with vh from the bandgap: the highest vh of the spread takes the pass device nearest its dropout | at most 3 | 0.03958 | mV | tt sample 2 | 0.0023545 | 0.03958 | met on the schematic |
| lowest vreg from 6 to 7 us after the start of the 1 us supply ramp, ripple included | at least 2.6 | 2.6769 | V | ff_hot | 2.6769 | 2.6986 | met on the schematic |
| highest vreg from 6 to 7 us after the start of the 1 us supply ramp, ripple included | at most 2.85 | 2.74 | V | ss_cold | 2.7208 | 2.74 | met on the schematic |
| sensing frequency at 27 C with the site selected, extracted cells | at least 14, at most 26 | 15.69 | MHz | ss_cold temp=27 | 15.69 | 23.585 | met on the schematic |
| site over local frequency at the same temperature, less 1: the return line's drop and the bleed, both PTAT, which the site's own trim takes out | at least -0.5, at most 0.5 | 0.13382 | % | ff_hot temp=27 | 0.13268 | 0.13382 | met on the schematic |
| open vptat_site line with the site selected: frequency above the in-range ceiling (force mode at 1.55 V), so the count leaves the range upwards | at least 5 | 13.048 | % | ss_cold | 13.048 | 30.534 | met on the schematic |
| V-to-I output with vptat_site grounded and the site selected: at most 100 mV, under 2.5 MHz at every corner, where the counter reads 0 | at most 100 | 45.546 | mV | ff_hot | 12.306 | 45.546 | met on the schematic |
| V-to-I output with the site's avdd line broken and the site selected, held as the grounded line | at most 100 | 46.033 | mV | ff_hot | 12.829 | 46.033 | met on the schematic |
| lowest vptat of the site from 6 to 7 us after the start of the 1 us supply ramp: its core has left its zero-current state | at least 0.5 | 0.76083 | V | ss_cold | 0.76083 | 1.3358 | met on the schematic |
| alternate mode, 5 us conversions at 27 C: the site's count, published with count_site high | at least 70, at most 130 | 94 | counts | tt | 94 | 94 | met on the schematic |
| alternate mode: the local count of the next conversion, published with count_site low | at least 70, at most 130 | 95 | counts | tt | 95 | 95 | met on the schematic |
| alternate mode with vptat_site grounded: the site's conversion reads 0 | at most 0 | 0 | counts | tt | 0 | 0 | met on the schematic |
| alternate mode: the local count next to a grounded site line against the one next to a working site | at most 1 | 1 | counts | tt | 1 | 1 | met on the schematic |
| the same as the mean frequency over the local window, free of the count's quantisation: 0.1 % of the 5 us window is a deficit of 0.1 count, which a 100 us conversion sees as the same 0.1 count | at least -0.1, at most 0.1 | 0.0636 | % | tt | 0.0636 | 0.0636 | met on the schematic |
| site 40 C above the macro at 85 C: site over local frequency, less 1, extracted cells | no limit | 11.786 | % | tt | 11.786 | 11.786 | measured on the schematic (stretch) |
| the site's error after its own two-point trim, from 30 to 125 C of the site, with the macro up to 40 C cooler, with mismatch | at most 2.5 | 1.9783 | C | ff_hot sample 3 | 0.446 | 1.9783 | met on the schematic |
| the same from -40 to 30 C of the site, the macro never below -40 C | at most 10 | 2.1379 | C | ss_cold sample 7 | 0.52913 | 2.1379 | met on the schematic |
| the gradient's own share of the site's hot error: its change from the macro at the site's temperature, which the force-mode gain's bow sets | no limit | 1.0874 | C | tt sample 1 | 0.34557 | 2.4845 | measured on the schematic (stretch) |
| the same from -40 to 30 C of the site | no limit | 0.31068 | C | tt sample 1 | 0.12987 | 1.2362 | measured on the schematic (stretch) |
| the site 40 C above the macro at 85 C: the model's site frequency over the transistor run's, less 1 | at least -0.1, at most 0.1 | -0.0223 | % | tt | -0.0223 | -0.0223 | met on the schematic |
| the model's largest 40 C step of g, g(T + 40 C) / g(T) - 1, over -40 to 125 C | at most 0.3 | 0.18942 | % | ss_cold | 0.047762 | 0.18942 | met on the schematic |
| the same from the transistor runs, -40 to 0 C and 85 to 125 C | at most 0.3 | 0.1884 | % | ss_cold | 0.0585 | 0.1884 | met on the schematic |
| the model's g against the transistor runs' at -40, 0, 27, 85 and 125 C | at most 0.1 | 0.0407 | % | ff_hot | 0.0302 | 0.0407 | met on the schematic |

The drawn cells' own configurations wrote these tables in the same run, each on its cell alone, from Magic's netlist, after DRC and LVS:

`signoff/snaptherm_osc.toml`, the oscillator core:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| oscillator core alone, extracted, fed 50 uA charge and discharge currents and 100 uA comparator tails (V = 1.0 V on 20 kOhm) between nominal thresholds: the sensing-frequency range | at least 14, at most 26 | 18.256 | MHz | ss_cold | 18.256 | 20.074 | met |
| oscillator core alone, extracted, currents for 0.7 to 1.4 V: leaves 0.3 % of the force-linearity limit to the V-to-I converter | at most 0.7 | 0.44365 | % of span | ff_hot | 0.03155 | 0.44365 | met |

`signoff/snaptherm_ptat.toml`, the PTAT core:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted PTAT core leaves its zero-current state on every supply ramp of the bench | at least 1 | 1 | 1 = started | tt temp=-40 | 1 | 1 | met |

`signoff/snaptherm_refs.toml`, the thresholds:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| thresholds alone, extracted, fed 10 uA PTAT through a copy of the core mirror: the upper threshold at its flat point | at least 0.97, at most 1.09 | 1.0714 | V | ss_cold | 0.99001 | 1.0714 | met |

`signoff/snaptherm_vi.toml`, the V-to-I converter:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| extracted V-to-I loop phase margin, worst over 0.7 to 1.4 V input | at least 55 | 72.06 | deg | ff_hot temp=125 | 72.06 | 82.64 | met |

## The model

`snaptherm/model.py` models the count against temperature and supply. The
period is

    P = C (1/Ich + 1/Idis) (W - Rs (Ich + Idis)) + t0 + q (1/Icmp_h + 1/Icmp_l)

with C the ramp capacitor, W = VH - VL the window as the comparators see it at
the ramp's crossings, Rs the series resistor, t0(T) the fixed part of the loop
delay and q(T) the charge that scales the comparators' delay with their tail
currents. Every current is a copy of the V-to-I converter's output for its
input, vptat in sensing mode. The counter reports floor(f Tw - phase) edges, saturated at 4095,
whose mean over a random phase is f Tw - 1 (`snaptherm/counts.py`).

The model bench (`benches/model_runs.py`, bench `model`) runs its own decks at
the corner and mismatch sample that it is given, one at a time:

- `benches/model/blocks_dc.sp`: the PTAT core and thresholds, V-to-I
  converter, level-up shifter, regulator and the site's PTAT core with its
  lines and input at eleven temperatures at 3.3 V and at 3.0 and 3.6 V at
  -40, 30 and 125 C, the V-to-I transfer in force mode (0.7, 1.0 and 1.4 V)
  at -40, 27 and 125 C, the kit's ramp capacitor and Rs, and .noise of the
  V-to-I input over 10 Hz to 10 kHz. The instances come in the order of
  `circuits/snaptherm.spice`, so that they draw the same mismatch as in the
  core runs, and the site draws its own.
- `benches/model/core_point.sp`: the whole sensor with the core fed by those
  blocks, at -40, 27 and 125 C, each in sensing mode and with a force voltage
  (1.0 V at -40 and 125 C, 1.4 V at 27 C), started from the block runs' own
  operating point. Each gives the second period and the thresholds at the
  ramp's crossings. The two runs at one temperature fix t0 and q there, and
  the sensing runs fix the crossing offsets of VH and VL.
- `benches/model/comparator_noise.sp`: .noise of one comparator at its
  threshold.

The site is read through the same converter and core at the macro's
temperature, with the site's vptat at the site's own temperature as the
input. The converter's transfer at each forced temperature is a cubic in the
input through the sensing point and the force steps, carried over
temperature as parabolas of its offset and higher terms. The force-mode gain
g(T) is the model's frequency at 1.0 V over its value at 27 C, and a site
hotter than the macro reads g(T_macro) / g(T_site) - 1 of its frequency as
error.

The tester's trim (`snaptherm/trim.py`) is applied to the model's integer
counts: a trim at 30 and 110 C at 3.3 V, read over -40 to 125 C at 3.0, 3.3
and 3.6 V. The bench prints the worst error from 30 to 125 C and from -40 to
30 C, the error before trim against a typical part's coefficients (the
model at tt without mismatch, `TYPICAL_TRIM` in `snaptherm/model.py`), the
temperature step of one count, the 3-sigma repeatability (an estimate from
.noise: quantisation of 0.5 count rms, comparator noise over the ramp slope,
and the V-to-I input's noise), and the cold error at -40 C split into its
delta-VBE, TC2, fixed-delay and drift terms. It also prints g's largest
40 C step over -40 to 125 C (row gain_step) and g at -40, 0, 85 and 125 C,
and the site's worst error after its own trim at 30 and 110 C from 30 to
125 C and from -40 to 30 C of the site (rows site_trim_error_hot and
site_trim_error_cold). Those take the macro anywhere from 40 C below the site
(in 5 C steps, never below -40 C) up to the site's temperature, at 3.0, 3.3
and 3.6 V, and the gradient's own share (the change from the macro at the
site's temperature) is printed apart, so that a miss can be traced to g.
The site's evaluation takes about 0.2 CPU-s a sample.

Three benches run the same characterisation at their own corner and hold the
model to transistor runs: the sweep compares its mean count with each 5 us
conversion (row model_match), force_drift compares g at its five temperatures
(row gain_model_match), and site_gradient the site's frequency 40 C above a
macro at 85 C (row site_model_match).

## Trim procedure

The local core and the site core are separate instances with their own
mismatch, so each site is trimmed by its own straight line. A production
tester reads one 100 us conversion of each site at both insertions (30 and
110 C, uniform temperature) and fits the two pairs:

    python3 -m snaptherm.trim fit insertions.txt -o part.trim
    python3 -m snaptherm.trim read part.trim local:2176 site:2150

The insertion file holds one `reading = TEMP_C SITE COUNT` line for each site
at each insertion, in any order. The trim file holds `format_version = 2`
with `local_gain_counts_per_c`, `local_offset_counts`,
`site_gain_counts_per_c` and `site_offset_counts`. Every count is read
through the pair of its own site, which the host takes from count_site, so
`read` accepts `0` and `1` as well as `local` and `site`. It prints one
temperature a reading.

We handle the older files as follows:

- A version 1 trim file (`gain_counts_per_c`, `offset_counts`) is read as the
  local site's pair. A site count read through it is refused.
- The single-site insertion file (`insertion_1_temp_c` and its companions) is
  refused, because a fit from it would leave the site untrimmed.
- Any other format_version is refused.

Both formats are described in the module, and bad input stops with a
one-line message.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd | supply | 3.0 to 3.6 V | analog supply |
| dvdd | supply | 1.08 to 1.32 V | logic supply |
| vss | ground | 0 V | one ground for both supplies |
| clk_ref | input | 1.2 V | 20 MHz reference clock |
| rst_n | input | 1.2 V | asynchronous reset, active low |
| test_force | input | 1.2 V | 1 = V-to-I input from the force pin |
| test_clkout | input | 1.2 V | 1 = oscillator divided by four on clk_test |
| site | input | 1.2 V | 0 = local core, 1 = site core, while alternate = 0 |
| alternate | input | 1.2 V | 1 = the sites alternate every conversion, local first |
| force | analog input | 0.7 to 1.4 V | force voltage, disconnected when test_force = 0 |
| count[11:0] | output | 1.2 V | last conversion, 0 when it was not valid |
| done | output | 1.2 V | one clk_ref cycle high at the end of every conversion |
| clk_test | output | 1.2 V | oscillator / 4 while test_clkout = 1, else low |
| count_site | output | 1.2 V | site of the count published with done, 1 = site |
| site_avdd | analog output | avdd | supply line to the site, joined to avdd at the macro |
| site_vss | analog output | 0 V | ground line of the site, joined to vss at the macro |
| site_rp_return | analog output | 0 V | return of the site's R_P, joined to vss at the macro, carries 10 uA |
| site_vptat | analog input | 0.7 to 1.6 V | the site's vptat, shielded by ground on both sides |

The site is a second instance of `snaptherm_ptat`, placed beside the power
device and joined to the macro by the four site lines of up to 1 mm. The top
level models each line as a pi section of 1 mm of Metal3 at its high-end
sheet resistance (103 mOhm/sq): 26 Ohm and 100 fF for avdd and vss (4 um
wide), 52 Ohm and 50 fF for rp_return (2 um), and 103 Ohm and 250 fF for
vptat (1 um, between two grounded shields 0.5 um away). A longer, narrower or
unshielded line must not exceed these figures. At the macro vptat_site carries
a 2 pF cap_cmim and a bleed of about 8 nA towards avdd, so an open line reads
above every in-range count instead of holding its last voltage. The bleed
takes up to about 0.7 ms to get there (an estimate from its current and the
2 pF, not simulated), so a host must allow several conversions after a fault
before it trusts the flag.

| Mode | test_force | alternate | site | V-to-I input | count_site |
|---|---|---|---|---|---|
| local | 0 | 0 | 0 | vptat | 0 |
| site | 0 | 0 | 1 | vptat_site | 1 |
| alternate | 0 | 1 | x | vptat, then vptat_site, every conversion, local first | follows |
| force | 1 | x | x | force pin | site_sel of the conversion |

A change of test_force, of alternate, or of site while alternate = 0 restarts
the cycle and discards that conversion (count = 0). In alternate mode
site_sel changes only after the conversion's ack has fallen, or at phase
WINDOW + ACK_LIMIT if it never does, so a dead site cannot void the local
count, and the 32-cycle gap leaves at least 1 us to settle before the next
window. Every restart in alternate mode begins again at the local core. A
cycle is 2032 clk_ref cycles (101.6 us). A grounded line, a site
without supply or a site core in its zero-current state stops the oscillator
while the site is selected, and that conversion reads 0.

## Blocks

| Cell | File | Job |
|---|---|---|
| snaptherm_ptat | circuits/snaptherm_ptat.spice | stacked delta-VBE core of 4 : 32 npn13G2 units, its mirror, cascode bias (held back at start-up by 3.5 pF), start-up, vptat branch (R_P returns on rp_return) |
| snaptherm_refs | circuits/snaptherm_refs.spice | vh and vl branches (vl with a curvature term, a PTAT sink through rhigh), and the bias sinks, mirrored from the PTAT core |
| snaptherm_bandgap | circuits/snaptherm_bandgap.spice | wrapper of the two above, included by the decks |
| snaptherm_vi | circuits/snaptherm_vi.spice | site and force select, Miller op-amp, follower, 20 kOhm rppd, cascoded mirrors |
| snaptherm_site_input | circuits/snaptherm_site_input.spice | 2 pF filter and bleed on vptat_site at the macro |
| snaptherm_reg | circuits/snaptherm_reg.spice | low-dropout regulator, vreg = 2.72 V from vh, supply of the oscillator core |
| snaptherm_osc | circuits/snaptherm_osc.spice | steering switches, ramp capacitor with Rs, two comparators, SR latch, runs from vreg |
| snaptherm_level_up | circuits/snaptherm_level_up.spice | test_force to force_hv and site_sel to site_hv (two instances), held low while dvdd is absent |
| snaptherm_level_down | circuits/snaptherm_level_down.spice | osc_hv to osc at 1.2 V |
| snaptherm | circuits/snaptherm.spice | top level of the analog blocks, with the site and its lines, and wire load estimates |
| snaptherm_counter | rtl/snaptherm_counter.sv | conversion counter, synchronisers, validity check, site select, divide by four |

The Python package `snaptherm/` is product code shared by the tester and the
model:

| Module | Job |
|---|---|
| snaptherm/counts.py | the counter's count of a steady oscillator, floor(f Tw - phase) saturated at 4095 and 0 below 3.64 MHz, its mean f Tw - 1, and its inverse |
| snaptherm/trim.py | the tester's two-point trim, its file formats and command line |
| snaptherm/model.py | the model of the count against temperature and supply, the trim, resolution and repeatability |

Four cells are drawn, each by a short KLayout script that places the kit's
PCells and fixed cells by hand, with the shared primitives in
`layout/primitives.py`. `make layout` writes `build/layout/CELL.gds`, and each
cell has its own configuration that signs it off alone: DRC, LVS and a row on
its extracted netlist.

| Cell | Script | Matching | Configuration and row | Size |
|---|---|---|---|---|
| snaptherm_osc | layout/snaptherm_osc.py | common-centroid comparator pairs with dummies, interdigitated loads and mirrors, comparators placed symmetrically about the ramp node | signoff/snaptherm_osc.toml, osc_core | 6647 um2 |
| snaptherm_ptat | layout/snaptherm_ptat.py | 14 x 8 array of npn13G2 units with a ring of dummies, Q1:Q3 and Q2:Q4 each common-centroid; R1 and R_P as 20 interleaved segments with end dummies; the PMOS mirror units in one interdigitated row with dummies | signoff/snaptherm_ptat.toml, ptat_startup | 12714 um2 |
| snaptherm_refs | layout/snaptherm_refs.py | vh and vl mirror units interdigitated with dummies; Rs, Rb, Ra and R_H as one interleaved block of segments whose counts and lengths are constants of the script; NMOS sinks interdigitated; the rhigh R_C in two segments in the resistor row and its PTAT sink beside the vl column | signoff/snaptherm_refs.toml, refs_vh | 11497 um2 |
| snaptherm_vi | layout/snaptherm_vi.py | input pair common-centroid with dummies, load mirror interdigitated, ich, idis and icmp units common-centroid about the follower's diode, R in six segments; site select pair beside the force select pair | signoff/snaptherm_vi.toml, vi_phase_margin_drawn | 4485 um2 |

`make layout_png` draws the pictures below (`layout/plot_layout.py`). The
whole-sensor configuration simulates every drawn cell from a shorter netlist
that `make netlists` writes from its extraction (`scripts/reduce_extracted.py`):
the fingers of each device merged back into one instance with ng set, dummies
left out as LVS leaves them out, selft=0 on every npn13G2 as the schematic
writes it, and in the PTAT and thresholds cells, whose inner nets stay at DC,
every coupling capacitor moved to ground at both of its nets. Magic's
netlists as they are made the whole-sensor decks about twice as slow. `make
netlist_check` compares the two on sense at tt 27 C and ff_hot 125 C: with
the site in (run on commit a0bce01), the shorter ones read 0.026 to 0.079 %
lower, for the local and
the site's frequency alike (design notes, Second sensing site).

![Drawn oscillator core](doc/layout_osc.png)
![Drawn PTAT core](doc/layout_ptat.png)
![Drawn thresholds](doc/layout_refs.png)
![Drawn V-to-I converter](doc/layout_vi.png)

The whole-sensor benches run the counter RTL inside ngspice through d_cosim
and Icarus (`benches/cosim/`), with WINDOW = 100 for 5 us conversions.

## Running

The project needs these tools on PATH: `signoff` (the sign-off command, which
is a required tool of this project), ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, Icarus Verilog, KLayout's Python module (in `$PYTHON_EXE`), GNU make and time,
Python 3 with numpy, scipy and pytest, and Yosys, OpenROAD and KLayout with the
OpenROAD flow scripts in `$FLOW_HOME` for the counter's flow. `make datasheet`
also needs matplotlib.
`.ci/run` installs the Debian packages and runs the same commands on a fresh
machine.

| Command | What it does |
|---|---|
| `make sim` | builds the counter for d_cosim and the drawn cells' shortened netlists, and runs the typical conversion (explore configuration); prints its count |
| `make layout` | draws the four drawn cells into build/layout/ |
| `make netlists` | extracts the drawn cells again and writes the shorter netlists that the whole sensor simulates |
| `make netlist_check` | sensing at tt 27 C and ff_hot 125 C on the shorter netlists and on Magic's own, with their difference, outside CI |
| `make test` | draws and extracts the cells where their sources changed, runs the Python tests (`python3 -m pytest -q tests`) and every sign-off configuration side by side: the four drawn cells' (`signoff/snaptherm_osc.toml`, `_ptat`, `_refs`, `_vi`) and `signoff/snaptherm.toml` |
| `make counter_tb` | the counter's self-checking Icarus testbench and reset test (bench `counter_tb`) |
| `make counter_flow` | the counter through the kit's stock OpenROAD flow (bench `counter_flow`) |
| `make datasheet RUN="..."` | the datasheet's plots and row table from the last `signoff run` (doc/datasheet.rst) |
| `make pull_sweep` | steps force finely across the 20 MHz point with the reference running, at tt, outside CI (about 90 CPU-minutes; design notes) |
| `make hv_gates` | gate voltage of every sg13_hv device at ff, 3.6 V, 125 and -40 C, outside CI |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `make supply_split` | sensing at 125 C with one block group at a time on 3.0 V, outside CI |
| `make pending` | prints the open items |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
a row each with its figure and reason, and CI prints that list. CI fails on
SIGNOFF FAIL or SIGNOFF ERROR.

CI took 69 min 44 s of `make test` and `make sim` together and 376.6
CPU-minutes (user and system time of every process that they waited for) in
the `.ci/run` on a clean clone of commit 5d0ffe4, with an empty HOME, on this
project's 8-core machine, with nothing else of ours running. The whole
`.ci/run`, with its package checks, took 70 min, and the whole sensor's
configuration took 4026 s for its rows. The run of 0310700 had taken 50 min 49 s and 266.2 CPU-minutes, and
one of c56bdfb, the same circuits, 64 min 19 s and 351.1 CPU-minutes. A
typical conversion run alone on the idle machine took 407 CPU-s on the
circuits of 5d0ffe4 against 378 CPU-s on those of cc280fe, and 409 against
397 CPU-s with the two side by side, so the PTAT cell's added capacitor and
its parasitics cost about 3 to 8 %. The rest of the rise is most likely the
machine's load, since the same conversion took 567 s of wall time inside
this CI (sweep at tt) against 416 s alone. A second clean-clone run, of
commit 6ce9eb0 (the same circuits and benches, only documents and a comment
changed) with the specification's lock beside it, wrote the same five tables
in 62 min 47 s and 338.9 CPU-minutes, with the lock compared and passed. A
third, of commit 071478f (documents only), on the machine just restarted,
gave the same datasheet table and every SIGNOFF PASS with the lock passed,
in 80 min 31 s and 428.0 CPU-minutes. Every run is over the project's
aim of 30 minutes and its budget of 200 CPU-minutes, which stands in
`signoff/pending`. On a 2-core machine 428 CPU-minutes would need at least
about 214 minutes, and the 266 of the quietest run about 133, both more than
CI's 120 (an estimate; no 2-core run was made). The whole sensor's
configuration runs on six cores and the drawn cells' four configurations one
after another on a seventh, beside make sim.

The costliest benches of the run of 5d0ffe4, as the summed wall time of
their ngspice runs (each had one core and the machine ran no more runs than
it has cores; read from the run folders' file times), with the run of
0310700 beside them:

| Bench | Minutes | Minutes in the run of 0310700 |
|---|---|---|
| sweep (nine conversions and three characterisations) | 95.0 | 50.5 |
| model (27 characterisations) | 67.0 | 50.7 |
| force_drift (fifteen runs and three characterisations) | 62.6 | 32.9 |
| force_lin | 26.7 | 16.7 |
| supply_sense | 19.0 | 16.2 |
| startup | 16.0 | 12.6 |
| site_alternate (two 14 us conversion pairs) | 13.8 | 20.2 |

On the circuits of 0310700 a conversion at tt took 372 CPU-s alone on the
machine, and 276 CPU-s with the site taken out of a copy of its deck: the
site's 72 npn13G2 units and its other devices add 43 % to the device
evaluation, which is three quarters of the run (ngspice's rusage). The sense
deck, whose three transients start from three operating points, pays about
10 % for the site.

Every bench runs on one core: `sweep` and `force_drift` simulate their
temperatures one after another, and the model its decks, because side by side
they had loaded the machine to 18 and more. `site_alternate` runs its two
line states side by side, since it is the longest chain of the configuration.
Each transistor conversion runs the discarded first conversion's window and
most of its gap, and the end of the counted conversion's gap, on a 200 MHz
reference; conversion and the model's match are one simulation (rows
main_typical and model_match read the sweep). The whole-sensor decks use
ngspice's KLU solver (the noise decks and reg_loop keep the sparse solver,
as their comments say). The sensing
benches and force_lin start settled, osc_core runs one core at a time,
startup stops at 7 us, and the conversions run at reltol = 1e-3.

## Documents

- `doc/datasheet.rst` is the datasheet: pins, operation, test modes, trim,
  every row with its source and run, plots and the high-voltage gate listing.
- `doc/design_review.rst` holds the review of the plan and the test that
  covers each finding.
- `doc/crossings.rst` records the crossing runs.
- `doc/design_notes.rst` keeps the design failures met while building, with
  their cause and fix.
