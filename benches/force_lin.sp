snaptherm force-mode linearity, analog chain

* SUPPLIES
* The run starts from the settled operating point in force mode at 0.7 V.
.param supply={vdd} start_force=1 start_vin=0.7
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel_pin osc snaptherm

* FORCE STEPS
* 0.7 V from the settled start, then up to 1.4 V with 10 ns edges. Each step
* lasts 0.3 us plus nine periods at ss_cold and a margin, from 1.15 us at 0.7 V
* down to 0.8 us at 1.4 V (STEP_DURATIONS_S in benches/measure.py).
Vforce force_source 0 pwl(0 0.7 1.15u 0.7 1.16u 0.8 2.20u 0.8 2.21u 0.9 3.20u 0.9 3.21u 1.0
+ 4.15u 1.0 4.16u 1.1 5.05u 1.1 5.06u 1.2 5.90u 1.2 5.91u 1.3 6.70u 1.3 6.71u 1.4)
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 {dvdd}
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 0
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

.save v(osc) v(xsensor.xosc.ramp) v(xsensor.vh) v(xsensor.vl)
.tran 0.5n 7.5u
.control
* Where Newton's method fails (ss at -40 C), a 6 us run from a 1 us supply ramp
* finds the operating point instead.
optran 1 1 1 0.5n 6u 1u

run

* Each step settles for 0.3 us. Eight periods then fit in what is left of the
* step at ss_cold, the slowest corner (11 MHz at 0.7 V).
meas tran period_0v70 trig v(osc) val=0.6 td=0.30u rise=1 targ v(osc) val=0.6 td=0.30u rise=9
meas tran period_0v80 trig v(osc) val=0.6 td=1.45u rise=1 targ v(osc) val=0.6 td=1.45u rise=9
meas tran period_0v90 trig v(osc) val=0.6 td=2.50u rise=1 targ v(osc) val=0.6 td=2.50u rise=9
meas tran period_1v00 trig v(osc) val=0.6 td=3.50u rise=1 targ v(osc) val=0.6 td=3.50u rise=9
meas tran period_1v10 trig v(osc) val=0.6 td=4.45u rise=1 targ v(osc) val=0.6 td=4.45u rise=9
meas tran period_1v20 trig v(osc) val=0.6 td=5.35u rise=1 targ v(osc) val=0.6 td=5.35u rise=9
meas tran period_1v30 trig v(osc) val=0.6 td=6.20u rise=1 targ v(osc) val=0.6 td=6.20u rise=9
meas tran period_1v40 trig v(osc) val=0.6 td=7.00u rise=1 targ v(osc) val=0.6 td=7.00u rise=9

let freq_0v70_mhz = 8 / period_0v70 / 1e6
let freq_0v80_mhz = 8 / period_0v80 / 1e6
let freq_0v90_mhz = 8 / period_0v90 / 1e6
let freq_1v00_mhz = 8 / period_1v00 / 1e6
let freq_1v10_mhz = 8 / period_1v10 / 1e6
let freq_1v20_mhz = 8 / period_1v20 / 1e6
let freq_1v30_mhz = 8 / period_1v30 / 1e6
let freq_1v40_mhz = 8 / period_1v40 / 1e6
print freq_0v70_mhz freq_0v80_mhz freq_0v90_mhz freq_1v00_mhz
print freq_1v10_mhz freq_1v20_mhz freq_1v30_mhz freq_1v40_mhz

* thresholds at the ramp's crossings, read by measure.py
wrdata force_lin_window.txt v(xsensor.xosc.ramp) v(xsensor.vh) v(xsensor.vl)
.endc
.end
