snaptherm force-mode linearity, analog chain

* SUPPLIES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 {dvdd}

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin osc snaptherm

* FORCE STEPS
* 0.7 to 1.4 V in eight steps of 1.5 us, 10 ns edges.
Vforce force_source 0 pwl(0 0.7 3u 0.7 3.01u 0.8 4.5u 0.8 4.51u 0.9 6u 0.9 6.01u 1.0
+ 7.5u 1.0 7.51u 1.1 9u 1.1 9.01u 1.2 10.5u 1.2 10.51u 1.3 12u 1.3 12.01u 1.4)
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 pwl(0 0 0.5u 0 0.501u {dvdd})
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

.save v(osc)
.tran 0.5n 13.5u
.control
run

* Each step settles for 0.6 us, then 12 periods are timed.
meas tran period_0v70 trig v(osc) val=0.6 td=2.0u rise=1 targ v(osc) val=0.6 td=2.0u rise=13
meas tran period_0v80 trig v(osc) val=0.6 td=3.6u rise=1 targ v(osc) val=0.6 td=3.6u rise=13
meas tran period_0v90 trig v(osc) val=0.6 td=5.1u rise=1 targ v(osc) val=0.6 td=5.1u rise=13
meas tran period_1v00 trig v(osc) val=0.6 td=6.6u rise=1 targ v(osc) val=0.6 td=6.6u rise=13
meas tran period_1v10 trig v(osc) val=0.6 td=8.1u rise=1 targ v(osc) val=0.6 td=8.1u rise=13
meas tran period_1v20 trig v(osc) val=0.6 td=9.6u rise=1 targ v(osc) val=0.6 td=9.6u rise=13
meas tran period_1v30 trig v(osc) val=0.6 td=11.1u rise=1 targ v(osc) val=0.6 td=11.1u rise=13
meas tran period_1v40 trig v(osc) val=0.6 td=12.6u rise=1 targ v(osc) val=0.6 td=12.6u rise=13

let freq_0v70_mhz = 12 / period_0v70 / 1e6
let freq_0v80_mhz = 12 / period_0v80 / 1e6
let freq_0v90_mhz = 12 / period_0v90 / 1e6
let freq_1v00_mhz = 12 / period_1v00 / 1e6
let freq_1v10_mhz = 12 / period_1v10 / 1e6
let freq_1v20_mhz = 12 / period_1v20 / 1e6
let freq_1v30_mhz = 12 / period_1v30 / 1e6
let freq_1v40_mhz = 12 / period_1v40 / 1e6
print freq_0v70_mhz freq_0v80_mhz freq_0v90_mhz freq_1v00_mhz
print freq_1v10_mhz freq_1v20_mhz freq_1v30_mhz freq_1v40_mhz
.endc
.end
