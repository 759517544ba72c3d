snaptherm force-mode linearity, analog chain

* SUPPLIES
* The run starts from the settled operating point in force mode at 0.7 V.
.param supply={vdd} start_force=1 start_vin=0.7
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin osc snaptherm

* FORCE STEPS
* 0.7 V from the settled start, then up to 1.4 V in steps of 1.5 us with 10 ns edges.
Vforce force_source 0 pwl(0 0.7 1.5u 0.7 1.51u 0.8 3u 0.8 3.01u 0.9 4.5u 0.9 4.51u 1.0
+ 6u 1.0 6.01u 1.1 7.5u 1.1 7.51u 1.2 9u 1.2 9.01u 1.3 10.5u 1.3 10.51u 1.4)
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 {dvdd}
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

.save v(osc) v(xsensor.xosc.ramp) v(xsensor.vh) v(xsensor.vl)
.tran 0.5n 12u
.control
* Where Newton's method fails (ss at -40 C), a 6 us run from a 1 us supply ramp
* finds the operating point instead.
optran 1 1 1 0.5n 6u 1u

run

* Each step settles for 0.5 us. Ten periods then fit in what is left of the
* step at the lowest frequency (11 MHz at ss_cold).
meas tran period_0v70 trig v(osc) val=0.6 td=0.5u rise=1 targ v(osc) val=0.6 td=0.5u rise=11
meas tran period_0v80 trig v(osc) val=0.6 td=2.0u rise=1 targ v(osc) val=0.6 td=2.0u rise=11
meas tran period_0v90 trig v(osc) val=0.6 td=3.5u rise=1 targ v(osc) val=0.6 td=3.5u rise=11
meas tran period_1v00 trig v(osc) val=0.6 td=5.0u rise=1 targ v(osc) val=0.6 td=5.0u rise=11
meas tran period_1v10 trig v(osc) val=0.6 td=6.5u rise=1 targ v(osc) val=0.6 td=6.5u rise=11
meas tran period_1v20 trig v(osc) val=0.6 td=8.0u rise=1 targ v(osc) val=0.6 td=8.0u rise=11
meas tran period_1v30 trig v(osc) val=0.6 td=9.5u rise=1 targ v(osc) val=0.6 td=9.5u rise=11
meas tran period_1v40 trig v(osc) val=0.6 td=11.0u rise=1 targ v(osc) val=0.6 td=11.0u rise=11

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
