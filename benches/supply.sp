snaptherm analog supply current, running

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
Vforce force_source 0 0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 0
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

.save v(osc) i(Vavdd)
.tran 0.2n 1.5u
.control
* Where Newton's method fails (ss at -40 C), a 6 us run from a 1 us supply ramp
* finds the operating point instead.
optran 1 1 1 0.5n 6u 1u

run
* Average over exactly 20 whole periods so the switching charge is counted once per period.
meas tran edge_first when v(osc)=0.6 rise=1 td=0.3u
meas tran edge_last when v(osc)=0.6 rise=21 td=0.3u
meas tran iavdd avg i(Vavdd) from=$&edge_first to=$&edge_last
let iavdd_ma = -iavdd * 1e3
print iavdd_ma
.endc
.end
