snaptherm force-mode drift, analog chain at one temperature and three supplies

* SUPPLIES
* One run steps avdd from 3.0 to 3.3 and 3.6 V in 50 ns. Started at 3.3 or 3.6 V
* at ss and -40 C, Newton's method fails, and the transient fallback left the
* frequency 0.14 % high and still falling after 4 us.
.param supply=3.0 start_force=1 start_vin=1.0
Vavdd avdd 0 pwl(0 3.0 0.9u 3.0 0.95u 3.3 1.8u 3.3 1.85u 3.6)
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel_pin osc snaptherm

* FORCE PIN AT 1.0 V
Vforce force_source 0 1.0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 {dvdd}
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 0
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

.save v(osc)
.control
* transient fallback where Newton fails
optran 1 1 1 0.5n 6u 1u
tran 0.5n 2.7u

* eight periods 0.25 us after each step
meas tran period_a trig v(osc) val=0.6 td=0.3u rise=1 targ v(osc) val=0.6 td=0.3u rise=9
meas tran period_b trig v(osc) val=0.6 td=1.2u rise=1 targ v(osc) val=0.6 td=1.2u rise=9
meas tran period_c trig v(osc) val=0.6 td=2.1u rise=1 targ v(osc) val=0.6 td=2.1u rise=9

echo "supply_a_v = 3.0"
echo "supply_b_v = 3.3"
echo "supply_c_v = 3.6"
let freq_a_mhz = 8 / period_a / 1e6
let freq_b_mhz = 8 / period_b / 1e6
let freq_c_mhz = 8 / period_c / 1e6
print freq_a_mhz freq_b_mhz freq_c_mhz
.endc
.end
