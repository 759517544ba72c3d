snaptherm sensing frequency against the analog supply

* SUPPLIES
* The corner's own supply first, then the other two of 3.0, 3.3 and 3.6 V.
.param supply_b = {vdd < 3.15 ? 3.3 : 3.0}
.param supply_c = {vdd > 3.45 ? 3.3 : 3.6}
Vavdd avdd 0 pwl(0 0 1u {vdd} 5u {vdd} 5.1u {supply_b} 6.8u {supply_b} 6.9u {supply_c})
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

* shift of the two outer supplies against 3.3 V
let freq_a = 12 / period_a
let freq_b = 12 / period_b
let freq_c = 12 / period_c
let freq_nominal = freq_a
let freq_low = freq_b
let freq_high = freq_c
if supply_b_v > 3.15 and supply_b_v < 3.45
  let freq_nominal = freq_b
  let freq_low = freq_a
end
if supply_c_v > 3.15 and supply_c_v < 3.45
  let freq_nominal = freq_c
  let freq_high = freq_a
end
let shift_low_pct = 100 * (freq_low / freq_nominal - 1)
let shift_high_pct = 100 * (freq_high / freq_nominal - 1)
let shift_pct = abs(shift_low_pct)
if abs(shift_high_pct) > shift_pct
  let shift_pct = abs(shift_high_pct)
end
let freq_mhz = freq_nominal / 1e6
print freq_mhz shift_low_pct shift_high_pct shift_pct
.endc
.end
