snaptherm force-mode drift, analog chain at one temperature and three supplies

* SUPPLIES
* The corner's own supply first, then the other two of 3.0, 3.3 and 3.6 V.
.param supply_b = {vdd < 3.15 ? 3.3 : 3.0}
.param supply_c = {vdd > 3.45 ? 3.3 : 3.6}
Vavdd avdd 0 pwl(0 0 1u {vdd} 5u {vdd} 5.1u {supply_b} 6.8u {supply_b} 6.9u {supply_c})
Vdvdd dvdd 0 {dvdd}

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin osc snaptherm

* FORCE PIN AT 1.0 V
Vforce force_source 0 1.0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 pwl(0 0 0.5u 0 0.501u {dvdd})
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

.save v(osc) v(avdd)
.tran 0.5n 8.5u
.control
run

* Start-up takes up to 4 us, and each supply step is given 0.8 us to settle.
meas tran period_a trig v(osc) val=0.6 td=4.2u rise=1 targ v(osc) val=0.6 td=4.2u rise=13
meas tran period_b trig v(osc) val=0.6 td=5.9u rise=1 targ v(osc) val=0.6 td=5.9u rise=13
meas tran period_c trig v(osc) val=0.6 td=7.6u rise=1 targ v(osc) val=0.6 td=7.6u rise=13
meas tran supply_a_v find v(avdd) at=4.5u
meas tran supply_b_v find v(avdd) at=6.2u
meas tran supply_c_v find v(avdd) at=7.9u
let freq_a_mhz = 12 / period_a / 1e6
let freq_b_mhz = 12 / period_b / 1e6
let freq_c_mhz = 12 / period_c / 1e6
print freq_a_mhz freq_b_mhz freq_c_mhz
.endc
.end
