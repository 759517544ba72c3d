snaptherm sensing frequency against the analog supply

* SUPPLIES
* Each supply point starts from its own settled operating point.
.param supply={vdd} start_force=0 start_vin=0.84
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin osc snaptherm

* FORCE PIN AND TEST INPUT
Vforce force_source 0 0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

.save v(osc)
.control
* Where Newton's method fails (ss at -40 C), a 6 us run from a 1 us supply ramp
* finds the operating point instead.
optran 1 1 1 0.5n 6u 1u

* eight periods after 0.3 us at each supply
foreach point 3.3 3.0 3.6
  alterparam supply=$point
  reset
  tran 0.5n 1.05u
  meas tran period trig v(osc) val=0.6 td=0.3u rise=1 targ v(osc) val=0.6 td=0.3u rise=9
  set period_$point = "$&period"
end

* shift of the two outer supplies against 3.3 V
let freq_mhz = 8 / $period_3.3 / 1e6
let shift_low_pct = 100 * ($period_3.3 / $period_3.0 - 1)
let shift_high_pct = 100 * ($period_3.3 / $period_3.6 - 1)
let shift_pct = abs(shift_low_pct)
if abs(shift_high_pct) > shift_pct
  let shift_pct = abs(shift_high_pct)
end
print freq_mhz shift_low_pct shift_high_pct shift_pct
.endc
.end
