snaptherm gate voltages of the sg13_hv devices, sensing and force mode

* The gate stress script prepends a .param line with the switching times
* force_on, force_low and force_off and the stop time tstop, and a .save of
* every node of the sensor's own circuits.

* SUPPLIES
* The run starts from the settled operating point in sensing mode.
.param supply={vdd} start_force=0 start_vin=0.84
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel_pin osc snaptherm

* FORCE PIN AND TEST INPUT
* Sensing with the force pin low, force mode at 1.4 V from force_on and at
* 0.7 V from force_low, then sensing again from force_off. The force pin goes
* to 1.4 V 50 ns before test_force rises and back to 0 V 50 ns after it falls.
Vforce force_source 0 pwl(0 0 {force_on-50n} 0 {force_on-40n} 1.4 {force_low} 1.4 {force_low+10n} 0.7
+ {force_off+50n} 0.7 {force_off+60n} 0)
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 pwl(0 0 {force_on} 0 {force_on+1n} {dvdd} {force_off} {dvdd} {force_off+1n} 0)
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 0
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

.tran 0.5n {tstop}
.control
* Where Newton's method fails, a 6 us run from a 1 us supply ramp finds the
* operating point instead.
optran 1 1 1 0.5n 6u 1u
set filetype=binary
run
write hv_gates.raw
.endc
.end
