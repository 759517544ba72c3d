snaptherm start-up from a 1 us supply ramp, analog chain

* SUPPLIES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 {dvdd}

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

.save v(osc) v(xsensor.vreg) v(xsensor.site_vptat)
.tran 0.5n 7u
.control
run
meas tran first_edge when v(osc)=0.6 rise=1
wrdata osc_startup.txt v(osc)
* core supply once running, ripple included
meas tran vreg_min_v min v(xsensor.vreg) from=6u to=7u
meas tran vreg_max_v max v(xsensor.vreg) from=6u to=7u
* the site's core, started on the same ramp
meas tran site_vptat_v min v(xsensor.site_vptat) from=6u to=7u
print first_edge site_vptat_v
.endc
.end
