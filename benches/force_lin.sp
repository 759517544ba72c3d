snaptherm force-mode linearity, analog chain

* SUPPLIES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 {dvdd}

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin osc snaptherm

* FORCE STEPS
* 0.7 V while the chain starts, then up to 1.4 V in steps of 1.5 us with 10 ns edges.
Vforce force_source 0 pwl(0 0.7 5.5u 0.7 5.51u 0.8 7u 0.8 7.01u 0.9 8.5u 0.9 8.51u 1.0
+ 10u 1.0 10.01u 1.1 11.5u 1.1 11.51u 1.2 13u 1.2 13.01u 1.3 14.5u 1.3 14.51u 1.4)
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 pwl(0 0 0.5u 0 0.501u {dvdd})
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

.save v(osc) v(xsensor.xosc.ramp) v(xsensor.vh) v(xsensor.vl)
.tran 0.5n 16u
.control
run

* Start-up takes up to 4 us and each step settles for 0.5 us. Ten periods then fit in
* what is left of the step at the lowest frequency (11 MHz at ss_cold).
meas tran period_0v70 trig v(osc) val=0.6 td=4.5u rise=1 targ v(osc) val=0.6 td=4.5u rise=11
meas tran period_0v80 trig v(osc) val=0.6 td=6.0u rise=1 targ v(osc) val=0.6 td=6.0u rise=11
meas tran period_0v90 trig v(osc) val=0.6 td=7.5u rise=1 targ v(osc) val=0.6 td=7.5u rise=11
meas tran period_1v00 trig v(osc) val=0.6 td=9.0u rise=1 targ v(osc) val=0.6 td=9.0u rise=11
meas tran period_1v10 trig v(osc) val=0.6 td=10.5u rise=1 targ v(osc) val=0.6 td=10.5u rise=11
meas tran period_1v20 trig v(osc) val=0.6 td=12.0u rise=1 targ v(osc) val=0.6 td=12.0u rise=11
meas tran period_1v30 trig v(osc) val=0.6 td=13.5u rise=1 targ v(osc) val=0.6 td=13.5u rise=11
meas tran period_1v40 trig v(osc) val=0.6 td=15.0u rise=1 targ v(osc) val=0.6 td=15.0u rise=11

let freq_0v70_mhz = 10 / period_0v70 / 1e6
let freq_0v80_mhz = 10 / period_0v80 / 1e6
let freq_0v90_mhz = 10 / period_0v90 / 1e6
let freq_1v00_mhz = 10 / period_1v00 / 1e6
let freq_1v10_mhz = 10 / period_1v10 / 1e6
let freq_1v20_mhz = 10 / period_1v20 / 1e6
let freq_1v30_mhz = 10 / period_1v30 / 1e6
let freq_1v40_mhz = 10 / period_1v40 / 1e6
print freq_0v70_mhz freq_0v80_mhz freq_0v90_mhz freq_1v00_mhz
print freq_1v10_mhz freq_1v20_mhz freq_1v30_mhz freq_1v40_mhz

* thresholds at the ramp's crossings, read by measure.py
wrdata force_lin_window.txt v(xsensor.xosc.ramp) v(xsensor.vh) v(xsensor.vl)
.endc
.end
