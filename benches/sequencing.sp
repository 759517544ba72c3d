Supply sequencing of the level-up shifter, level-down delay and duty cycle

* CASE A: AVDD UP, DVDD ABSENT UNTIL 20 US
Vavdd_a avdd_a 0 pwl(0 0 1u 0 2u {vdd})
Vdvdd_a dvdd_a 0 pwl(0 0 20u 0 21u {dvdd})
Vtf_a tf_a_src 0 0
Rtf_a tf_a_src tf_a 50
Xup_a tf_a fhv_a fhvn_a avdd_a dvdd_a 0 snaptherm_level_up
Cfhv_a fhv_a 0 100f
Cfhvn_a fhvn_a 0 100f

* CASE B: DVDD FIRST, THEN AVDD
Vavdd_b avdd_b 0 pwl(0 0 5u 0 6u {vdd})
Vdvdd_b dvdd_b 0 pwl(0 0 1u 0 2u {dvdd})
Vtf_b tf_b_src 0 0
Rtf_b tf_b_src tf_b 50
Xup_b tf_b fhv_b fhvn_b avdd_b dvdd_b 0 snaptherm_level_up
Cfhv_b fhv_b 0 100f
Cfhvn_b fhvn_b 0 100f

* CASE C: BOTH SUPPLIES UP, TEST_FORCE TOGGLING
Vavdd_c avdd_c 0 pwl(0 0 1u 0 2u {vdd})
Vdvdd_c dvdd_c 0 pwl(0 0 1u 0 2u {dvdd})
Vtf_c tf_c_src 0 pulse(0 {dvdd} 4u 1n 1n 4u 8u)
Rtf_c tf_c_src tf_c 50
Xup_c tf_c fhv_c fhvn_c avdd_c dvdd_c 0 snaptherm_level_up
Cfhv_c fhv_c 0 100f
Cfhvn_c fhvn_c 0 100f

* CASE E: FORCE MODE AT THE TOP OF THE AVDD RANGE
Vavdd_e avdd_e 0 pwl(0 0 1u 0 2u 3.6)
Vdvdd_e dvdd_e 0 pwl(0 0 1u 0 2u {dvdd})
Vtf_e tf_e_src 0 pwl(0 0 3u 0 3.001u {dvdd})
Rtf_e tf_e_src tf_e 50
Xup_e tf_e fhv_e fhvn_e avdd_e dvdd_e 0 snaptherm_level_up
Cfhv_e fhv_e 0 100f
Cfhvn_e fhvn_e 0 100f

* LEVEL DOWN AT 19 MHZ
* input starts at 22 us so the supply cases settle first
Vdvdd_d dvdd_d 0 {dvdd}
Vosc_hv osc_src 0 pulse(0 {vdd} 22u 1n 1n 25.316n 52.632n)
Rosc_hv osc_src osc_hv 50
Xdown osc_hv osc dvdd_d 0 snaptherm_level_down
Cosc osc 0 20f
Vhalf_vdd half_vdd 0 {vdd/2}
Vhalf_dvdd half_dvdd 0 {dvdd/2}

.tran 1n 24u
.save v(half_vdd) v(half_dvdd) v(fhv_a) v(fhv_b) v(fhv_c) v(fhvn_c) v(fhv_e) v(fhvn_e) v(osc_hv) v(osc)

.control
run
* A failed measure keeps its -1 default.
let force_hv_max_dvdd_off = -1
let force_hv_max_after_dvdd = -1
let force_hv_max_dvdd_first = -1
let force_hv_high = -1
let force_hv_low = -1
let force_hv_n_high = -1
let force_hv_n_max_forced = -1
let force_hv_min_forced = -1
meas tran force_hv_max_dvdd_off max v(fhv_a) from=2u to=20u
meas tran force_hv_max_after_dvdd max v(fhv_a) from=21u to=24u
meas tran force_hv_max_dvdd_first max v(fhv_b) from=2u to=24u
meas tran force_hv_high find v(fhv_c) at=7.5u
meas tran force_hv_low find v(fhv_c) at=11.5u
meas tran force_hv_n_high find v(fhvn_c) at=11.5u
meas tran force_hv_n_max_forced max v(fhvn_e) from=6u to=24u
meas tran force_hv_min_forced min v(fhv_e) from=6u to=24u

* LEVEL DOWN
let level = v(half_vdd)[0]
set half_vdd = $&level
let level = v(half_dvdd)[0]
set half_dvdd = $&level
let tpd_rise = -1
let tpd_fall = -1
let high_time = -1
let period = -1
meas tran tpd_rise trig v(osc_hv) val=$half_vdd rise=20 targ v(osc) val=$half_dvdd rise=20
meas tran tpd_fall trig v(osc_hv) val=$half_vdd fall=20 targ v(osc) val=$half_dvdd fall=20
meas tran high_time trig v(osc) val=$half_dvdd rise=20 targ v(osc) val=$half_dvdd fall=20
meas tran period trig v(osc) val=$half_dvdd rise=20 targ v(osc) val=$half_dvdd rise=21
let down_tpd_ns = (tpd_rise + tpd_fall)/2*1e9
let down_tpd_rise_ns = tpd_rise*1e9
let down_tpd_fall_ns = tpd_fall*1e9
let down_duty_pct = high_time/period*100

echo "force_hv_max_dvdd_off = $&force_hv_max_dvdd_off"
echo "force_hv_max_after_dvdd = $&force_hv_max_after_dvdd"
echo "force_hv_max_dvdd_first = $&force_hv_max_dvdd_first"
echo "force_hv_high = $&force_hv_high"
echo "force_hv_low = $&force_hv_low"
echo "force_hv_n_high = $&force_hv_n_high"
echo "force_hv_n_max_forced = $&force_hv_n_max_forced"
echo "force_hv_min_forced = $&force_hv_min_forced"
echo "down_tpd_ns = $&down_tpd_ns"
echo "down_tpd_rise_ns = $&down_tpd_rise_ns"
echo "down_tpd_fall_ns = $&down_tpd_fall_ns"
echo "down_duty_pct = $&down_duty_pct"
.endc
.end
