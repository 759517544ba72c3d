snaptherm force-mode drift, analog chain at one temperature and three supplies

* SUPPLIES
* Each supply point starts from its own settled operating point.
.param supply={vdd} start_force=1 start_vin=1.0
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin osc snaptherm

* FORCE PIN AT 1.0 V
Vforce force_source 0 1.0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 {dvdd}
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

.save v(osc)
.control
* Where Newton's method fails (ss at -40 C), a 6 us run from a 1 us supply ramp
* finds the operating point instead.
optran 1 1 1 0.5n 6u 1u

* eight periods after 0.3 us at each supply
foreach point 3.0 3.3 3.6
  alterparam supply=$point
  reset
  tran 0.5n 0.9u
  meas tran period trig v(osc) val=0.6 td=0.3u rise=1 targ v(osc) val=0.6 td=0.3u rise=9
  set period_$point = "$&period"
end

echo "supply_a_v = 3.0"
echo "supply_b_v = 3.3"
echo "supply_c_v = 3.6"
let freq_a_mhz = 8 / $period_3.0 / 1e6
let freq_b_mhz = 8 / $period_3.3 / 1e6
let freq_c_mhz = 8 / $period_3.6 / 1e6
print freq_a_mhz freq_b_mhz freq_c_mhz
.endc
.end
