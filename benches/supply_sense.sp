snaptherm sensing frequency against the analog supply

* SUPPLIES
* One run steps avdd from 3.0 to 3.3 and 3.6 V in 50 ns, as force_drift does,
* because the transient fallback for the operating point at 3.3 and 3.6 V at ss
* and -40 C left the frequency unsettled.
.param supply=3.0 start_force=0 start_vin=0.84
Vavdd avdd 0 pwl(0 3.0 1.05u 3.0 1.1u 3.3 2.1u 3.3 2.15u 3.6)
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel_pin osc snaptherm

* FORCE PIN AND TEST INPUT
Vforce force_source 0 0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 0
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

.save v(osc)
.control
* transient fallback where Newton fails
optran 1 1 1 0.5n 6u 1u
tran 0.5n 3.15u

* eight periods 0.25 us after each step
meas tran period_low trig v(osc) val=0.6 td=0.3u rise=1 targ v(osc) val=0.6 td=0.3u rise=9
meas tran period_mid trig v(osc) val=0.6 td=1.35u rise=1 targ v(osc) val=0.6 td=1.35u rise=9
meas tran period_high trig v(osc) val=0.6 td=2.4u rise=1 targ v(osc) val=0.6 td=2.4u rise=9

* shift of the two outer supplies against 3.3 V
let freq_mhz = 8 / period_mid / 1e6
let shift_low_pct = 100 * (period_mid / period_low - 1)
let shift_high_pct = 100 * (period_mid / period_high - 1)
let shift_pct = abs(shift_low_pct)
if abs(shift_high_pct) > shift_pct
  let shift_pct = abs(shift_high_pct)
end
print freq_mhz shift_low_pct shift_high_pct shift_pct
.endc
.end
