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
wire loads), from the sign-off run named in the last column. No block is drawn
yet, so rows that the specification asks of the extracted core are held to the
schematic for now and stay open.

RESULTS_TABLE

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
| snaptherm_osc | circuits/snaptherm_osc.spice | steering switches, ramp capacitor with Rs, two comparators, SR latch |
| snaptherm_level_up | circuits/snaptherm_level_up.spice | test_force to force_hv, held low while dvdd is absent |
| snaptherm_level_down | circuits/snaptherm_level_down.spice | osc_hv to osc at 1.2 V |
| snaptherm | circuits/snaptherm.spice | top level of the analog blocks, with wire load estimates |
| snaptherm_counter | rtl/snaptherm_counter.sv | conversion counter, synchronisers, validity check, divide by four |

The whole-sensor benches run the counter RTL inside ngspice through d_cosim
and Icarus (`benches/cosim/`), with WINDOW = 100 for 5 us conversions.

## Running

The project needs these tools on PATH: `signoff` (the sign-off command, which
is a required tool of this project), ngspice 45 with the IHP SG13G2 PDK under
`$PDK_ROOT`, Icarus Verilog, GNU make and Python 3 with numpy and pytest.
`.ci/run` installs the Debian packages and runs the same commands on a fresh
machine.

| Command | What it does |
|---|---|
| `make sim` | builds the counter for d_cosim and runs the typical conversion; prints its count |
| `make test` | runs the Python tests and the whole sign-off, `signoff run signoff/snaptherm.toml` |
| `make pending` | prints the open items |

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`,
a row each with its figure and reason, and CI prints that list. CI fails on
SIGNOFF FAIL or SIGNOFF ERROR.

CI_TIME

## Documents

- `doc/design_review.rst` holds the review of the plan and the test that
  covers each finding.
- `doc/design_notes.rst` keeps the design failures met while building, with
  their cause and fix.
