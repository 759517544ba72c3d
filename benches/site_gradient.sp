snaptherm sensing with the site warmer than the macro, analog chain

* The bench includes a copy of the top level whose site core runs 40 C above
* the circuit's temperature.

* SUPPLIES
* The run starts from the settled operating point.
.param supply={vdd} start_force=0 start_vin=0.84
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel_pin osc snaptherm

* FORCE PIN AND TEST INPUTS
.param site_on=0
Vforce force_source 0 0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 {site_on*dvdd}
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

.save v(osc)
.control
optran 1 1 1 0.5n 6u 1u

* eight periods after 0.3 us, local then site
tran 0.5n 0.9u
meas tran period_local trig v(osc) val=0.6 td=0.3u rise=1 targ v(osc) val=0.6 td=0.3u rise=9
set period_local = "$&period_local"
alterparam site_on=1
reset
tran 0.5n 0.9u
meas tran period_site trig v(osc) val=0.6 td=0.3u rise=1 targ v(osc) val=0.6 td=0.3u rise=9
let local_mhz = 8 / $period_local / 1e6
let site_mhz = 8 / period_site / 1e6
print local_mhz site_mhz
.endc
.end
