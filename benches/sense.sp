snaptherm sensing frequency, analog chain in normal mode, at both sites

* SUPPLIES
* The run starts from the settled operating point.
.param supply={vdd} start_force=0 start_vin=0.84
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel_pin osc snaptherm

* FORCE PIN AND TEST INPUT
* The force pin must stay disconnected in normal mode, so it is driven to both ends.
.param force_level=0 site_on=0
Vforce force_source 0 {force_level}
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 {site_on*dvdd}
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

.save v(osc)
.control
* Where Newton's method fails (ss at -40 C), a 6 us run from a 1 us supply ramp
* finds the operating point instead.
optran 1 1 1 0.5n 6u 1u

* eight periods after 0.3 us, force pin low then high
tran 0.5n 0.9u
meas tran period_low trig v(osc) val=0.6 td=0.3u rise=1 targ v(osc) val=0.6 td=0.3u rise=9
set period_low = "$&period_low"
alterparam force_level=1.4
reset
tran 0.5n 0.9u
meas tran period_high trig v(osc) val=0.6 td=0.3u rise=1 targ v(osc) val=0.6 td=0.3u rise=9
set period_high = "$&period_high"

* the same at the site
alterparam force_level=0
alterparam site_on=1
reset
tran 0.5n 0.9u
meas tran period_site trig v(osc) val=0.6 td=0.3u rise=1 targ v(osc) val=0.6 td=0.3u rise=9
let freq_mhz = 8 / $period_low / 1e6
let freq_force_high_mhz = 8 / $period_high / 1e6
let force_pull_pct = 100 * abs($period_low / $period_high - 1)
let site_freq_mhz = 8 / period_site / 1e6
let site_diff_pct = 100 * ($period_low / period_site - 1)
print freq_mhz freq_force_high_mhz force_pull_pct site_freq_mhz site_diff_pct
.endc
.end
