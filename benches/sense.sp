snaptherm sensing frequency, analog chain in normal mode

* SUPPLIES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 {dvdd}

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin osc snaptherm

* FORCE PIN AND TEST INPUT
* The force pin must stay disconnected in normal mode, so it is driven to both ends.
Vforce force_source 0 pwl(0 0 6u 0 6.01u 1.4)
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

.save v(osc)
.tran 0.5n 8u
.control
run
meas tran period_low trig v(osc) val=0.6 td=5u rise=1 targ v(osc) val=0.6 td=5u rise=11
meas tran period_high trig v(osc) val=0.6 td=7u rise=1 targ v(osc) val=0.6 td=7u rise=11
let freq_mhz = 10 / period_low / 1e6
let freq_force_high_mhz = 10 / period_high / 1e6
let force_pull_pct = 100 * abs(period_low / period_high - 1)
print freq_mhz freq_force_high_mhz force_pull_pct
.endc
.end
