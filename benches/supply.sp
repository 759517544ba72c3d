snaptherm analog supply current, running

* SUPPLIES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 {dvdd}

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin osc snaptherm

* FORCE PIN AND TEST INPUT
Vforce force_source 0 0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

.save v(osc) i(Vavdd)
.tran 0.2n 6u
.control
run
* Average over exactly 20 whole periods so the switching charge is counted once per period.
meas tran edge_first when v(osc)=0.6 rise=1 td=4.5u
meas tran edge_last when v(osc)=0.6 rise=21 td=4.5u
meas tran iavdd avg i(Vavdd) from=$&edge_first to=$&edge_last
let iavdd_ma = -iavdd * 1e3
print iavdd_ma
.endc
.end
