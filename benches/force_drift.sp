snaptherm force-mode drift over temperature and supply, analog chain

* SUPPLIES
* 3.3 V first, then 3.0 V and 3.6 V, each held long enough to time 12 periods.
Vavdd avdd 0 pwl(0 0 1u 3.3 4u 3.3 4.1u 3.0 5.8u 3.0 5.9u 3.6)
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

.save v(osc)
.control
foreach temp_value -40 0 27 85 125
  option temp=$temp_value
  set temp_label = $temp_value
  if $temp_value < 0
    set temp_label = m40
  end
  tran 0.5n 7.4u
  meas tran period_3v3 trig v(osc) val=0.6 td=3.0u rise=1 targ v(osc) val=0.6 td=3.0u rise=13
  meas tran period_3v0 trig v(osc) val=0.6 td=4.8u rise=1 targ v(osc) val=0.6 td=4.8u rise=13
  meas tran period_3v6 trig v(osc) val=0.6 td=6.6u rise=1 targ v(osc) val=0.6 td=6.6u rise=13
  let freq_{$temp_label}c_3v0_mhz = 12 / period_3v0 / 1e6
  let freq_{$temp_label}c_3v3_mhz = 12 / period_3v3 / 1e6
  let freq_{$temp_label}c_3v6_mhz = 12 / period_3v6 / 1e6
  print freq_{$temp_label}c_3v0_mhz freq_{$temp_label}c_3v3_mhz freq_{$temp_label}c_3v6_mhz
  destroy all
end
.endc
.end
