# snaptherm

snaptherm is a temperature-to-frequency sensor macro on IHP SG13G2 for the power
stage of a motor-drive chip. A stacked-VBE bandgap gives a PTAT voltage and two
thresholds. A V-to-I converter turns the PTAT voltage into a current that
charges and discharges a MIM capacitor between the thresholds, so the
oscillator frequency rises with absolute temperature. A counter counts the
oscillator over 100 us of a 20 MHz reference. In force mode the converter
takes its input from the force pin instead, so a tester sees the oscillator's
own gain and drift.

```
 avdd ─┬─> [bandgap + start-up] ──vptat──┐
       │         │ vh vl  ibias         [TG]──> [V-to-I: Miller op-amp,    ich, idis,
       │         │                 force─[TG]    hv follower, rppd R,      icmp_h, icmp_l
       │         │                        ▲      cascoded mirrors] ─────────┐
       │         │                 force_hv, force_hv_n                     │
       │         v                        │                                 v
       │   [oscillator core: steering switches, cap_cmim + Rs, 2 comparators, SR latch] ─osc_hv─>
       │                                  │                               [level down]
 dvdd ─┴──── test_force ─> [level up] ────┘                                     │ osc
             clk_ref, rst_n, test_clkout ─────> [conversion counter, RTL] <──────┘
                                                  │ count[11:0], done, clk_test
```

## Results

Every figure below comes from the schematic (transistors, kit models, estimated
wire loads), from the sign-off run named under the tables. No block is drawn
yet, so the rows that the specification asks of the extracted core are held to
the schematic for now and the drawn core stays open in `signoff/pending`.

| Row | Bench and figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| main_typical | conversion.count | 70 to 130 counts | 95 | | | met |
| main_corners | sweep.rise_min | at least 1 count | 23 | 19 | 27 | met |
| (counts at -40 / 27 / 125 C) | sweep | | 72 / 95 / 125 | 60 / 79 / 106 | 88 / 115 / 150 | |
| sense_frequency | sense.freq_mhz, 27 C | 14 to 26 MHz | 19.12 | 16.01 | 23.06 | met on the schematic, open for the extracted core |
| force_drift | force_drift.drift_pct | at most 2 % | 1.27 | 1.01 | 1.62 | met on the schematic, open for the extracted core |
| force_drift_stretch | force_drift.drift_pct | at most 1 % | 1.27 | 1.01 | 1.62 | missed (stretch) |
| force_linearity | force_lin.linearity_pct | at most 1 % of span | 0.25 | 0.77 | 0.41 | met |
| startup | startup.startup_us | at most 20 us | 3.12 | 3.77 | 2.54 | met |
| supply_current | supply.iavdd_ma, 27 C | at most 1.1 mA | 0.659 | | | met |
| vi_phase_margin | vi_loop.phase_margin_deg, worst of -40, 27, 125 C | at least 55 deg | 78.7 | 80.5 | 76.7 | met |
| bandgap_startup | bandgap_startup.started, -40 and 125 C | 1 | 1 | 1 | 1 | met |

The project adds rows of its own on the blocks. All are met at every corner.

| Row | Bench and figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| comparator_delay | comparator.delay_24_ns | at most 3.5 ns | 2.74 | 2.55 | 3.10 |
| comparator_fixed_delay | comparator.delay_fixed_ns | at most 2.5 ns | 1.68 | 1.58 | 1.91 |
| osc_core_frequency | osc_core.freq_mhz | 14 to 26 MHz | 18.96 | 17.91 | 19.89 |
| osc_core_linearity | osc_core.lin_pct | at most 0.7 % of span | 0.11 | 0.20 | 0.49 |
| force_hv_without_dvdd | sequencing.force_hv_max_dvdd_off | at most 0.3 V | 15 uV | 11 uV | 21 uV |
| force_hv_dvdd_first | sequencing.force_hv_max_dvdd_first | at most 0.3 V | 13 mV | 16 mV | 9 mV |
| level_down_duty | sequencing.down_duty_pct | 45 to 55 % | 51.1 | 51.4 | 51.0 |
| vi_supply_rejection | vi_loop.ich_supply_ppm | within 1000 ppm | -163 | -181 | -160 |
| bandgap_vptat | bandgap_op.vptat, 27 C | 0.95 to 1.05 V | 1.001 | 1.000 | 1.001 |
| bandgap_vh_flat | bandgap_op.vh_span_mv | at most 5 mV | 1.6 | 3.1 | 2.1 |
| bandgap_vce_min | bandgap_op.vce_min | at least 0.3 V | 0.57 | 0.45 | 0.59 |
| bandgap_vce_max | bandgap_op.vce_max | at most 1.2 V | 0.96 | 1.00 | 0.85 |
| bandgap_collector | bandgap_op.vc_max | at most 1.5 V | 1.35 | 1.29 | 1.46 |

All figures are from one run of `.ci/run` (`make test`, which runs
`signoff run signoff/snaptherm.toml`) on a clean clone of commit adeef98, and
all come from the schematic. The corners are tt (3.3 V, 27 C), ss_cold
(ss, 3.0 V, -40 C, resistors, capacitors and bipolars at wcs) and ff_hot
(ff, 3.6 V, 125 C, bcs). The planted fault (`tests/faults/miller_cap_slip.patch`,
a Miller capacitor drawn 2.6 um on a side) is caught by vi_phase_margin.

The rows of the model, the counter bench and the counter flow have no figure
yet; they stand in `signoff/pending` with the parts that will bring them.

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
| force | analog input | 0.7 to 1.4 V | force voltage, disconnected when test_force = 0 |
| count[11:0] | output | 1.2 V | last conversion, 0 when it was not valid |
| done | output | 1.2 V | one clk_ref cycle high at the end of every conversion |
| clk_test | output | 1.2 V | oscillator / 4 while test_clkout = 1, else low |

## Blocks

| Cell | File | Job |
|---|---|---|
| snaptherm_bandgap | circuits/snaptherm_bandgap.spice | stacked-VBE core, start-up, vptat, vh, vl, bias sinks |
| snaptherm_vi | circuits/snaptherm_vi.spice | force select, Miller op-amp, follower, 20 kOhm rppd, cascoded mirrors |
| snaptherm_reg | circuits/snaptherm_reg.spice | low-dropout regulator, vreg = 2.72 V from vh, supply of the oscillator core |
| snaptherm_osc | circuits/snaptherm_osc.spice | steering switches, ramp capacitor with Rs, two comparators, SR latch, runs from vreg |
| snaptherm_level_up | circuits/snaptherm_level_up.spice | test_force to force_hv, held low while dvdd is absent |
| snaptherm_level_down | circuits/snaptherm_level_down.spice | osc_hv to osc at 1.2 V |
| snaptherm | circuits/snaptherm.spice | top level of the analog blocks, with wire load estimates |
| snaptherm_counter | rtl/snaptherm_counter.sv | conversion counter, synchronisers, validity check, divide by four |

The oscillator core is drawn by `layout/snaptherm_osc.py`, a KLayout script
that places the kit's PCells by hand (common-centroid input pairs with
dummies, interdigitated loads and mirrors, guard rings, the comparators placed
symmetrically about the ramp node). `make layout` writes
`build/layout/snaptherm_osc.gds`, and `signoff/snaptherm_osc.toml` signs it off
on its own: DRC, LVS and the osc_core bench on the extracted netlist. The
picture `doc/layout_osc.png` is made by `make layout_png`.

![Drawn oscillator core](doc/layout_osc.png)

The whole-sensor benches run the counter RTL inside ngspice through d_cosim
and Icarus (`benches/cosim/`), with WINDOW = 100 for 5 us conversions.

## Running

The project needs these tools on PATH: `signoff` (the sign-off command, which
is a required tool of this project), ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, Icarus Verilog, KLayout's Python module (in `$PYTHON_EXE`), GNU make and time,
and Python 3 with numpy and pytest.
`.ci/run` installs the Debian packages and runs the same commands on a fresh
machine.

| Command | What it does |
|---|---|
| `make sim` | builds the counter for d_cosim and runs the typical conversion; prints its count |
| `make layout` | draws the oscillator core into build/layout/snaptherm_osc.gds |
| `make test` | draws the core, runs the Python tests and both sign-off configurations, `signoff/snaptherm_osc.toml` and `signoff/snaptherm.toml` |
| `make crossings` | each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.rst) |
| `make supply_split` | sensing at 125 C with one block group at a time on 3.0 V, outside CI |
| `make pending` | prints the open items |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
a row each with its figure and reason, and CI prints that list. CI fails on
SIGNOFF FAIL or SIGNOFF ERROR.

CI took 24 min 44 s on the 8-core machine, of which `make test` took 1482 s
(the run named under the results). The longest benches are the whole-sensor
conversion and force linearity at about 10 minutes each; force_drift and sweep
run their temperatures as separate ngspice processes side by side.

## Documents

- `doc/design_review.rst` holds the review of the plan and the test that
  covers each finding.
- `doc/crossings.rst` records the crossing runs.
- `doc/design_notes.rst` keeps the design failures met while building, with
  their cause and fix.
