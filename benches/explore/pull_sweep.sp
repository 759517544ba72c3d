snaptherm injection pulling by the reference, force stepped across 20 MHz

* FORCE STEPS
* Up to nine levels (steps) of force_step, centred on force_base, each held
* for step_time; the first is held for lead_time longer. Each step is
* measured over periods cycles of osc from settle_time after its start.
.param force_base=1.0313 force_step=0.1m
.param steps=7 lead_time=2u step_time=2u settle_time=0.5u periods=30
.csparam steps={steps}
.csparam lead_time={lead_time}
.csparam step_time={step_time}
.csparam settle_time={settle_time}
.csparam periods={periods}

* COUPLING
* logic_charge scales the counter's clock-edge current (1 = the estimate
* below), disturbance is the peak of a plain 20 MHz sine on the analog return,
* and threshold_current the peak of a 20 MHz sine current into vh.
.param logic_charge=1 disturbance=0 threshold_current=0

* SUPPLIES
.param supply={vdd} start_force=1 start_vin={force_base}
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* GROUND WIRING
* The analog and digital returns run apart inside the macro and meet at the
* ground pad, so only the pad and its bond wire (about 1 mm, 1 nH and 0.1 Ohm)
* are shared. Each return is 25 squares of TopMetal1 at 18 mOhm.
Rbond vss_pad vss_bond 0.1
Lbond vss_bond 0 1n
Ranalog_return vss_analog_line vss_pad 0.45
Rdigital_return vss_digital vss_pad 0.45
Vdisturbance vss_analog vss_analog_line sin(0 {disturbance} 20meg 10.5n)

* SENSOR
* avdd and force are referred to the board's ground, so the V-to-I input sees
* any movement of the analog return in full.
.include circuits/snaptherm.spice
Xsensor avdd dvdd vss_analog force_pin test_force_pin site_sel osc snaptherm

Vforce force_source 0 pwl(0 {force_base+(0-(steps-1)/2)*force_step}
+ {lead_time+1*step_time} {force_base+(0-(steps-1)/2)*force_step} {lead_time+1*step_time+10n} {force_base+(1-(steps-1)/2)*force_step}
+ {lead_time+2*step_time} {force_base+(1-(steps-1)/2)*force_step} {lead_time+2*step_time+10n} {force_base+(2-(steps-1)/2)*force_step}
+ {lead_time+3*step_time} {force_base+(2-(steps-1)/2)*force_step} {lead_time+3*step_time+10n} {force_base+(3-(steps-1)/2)*force_step}
+ {lead_time+4*step_time} {force_base+(3-(steps-1)/2)*force_step} {lead_time+4*step_time+10n} {force_base+(4-(steps-1)/2)*force_step}
+ {lead_time+5*step_time} {force_base+(4-(steps-1)/2)*force_step} {lead_time+5*step_time+10n} {force_base+(5-(steps-1)/2)*force_step}
+ {lead_time+6*step_time} {force_base+(5-(steps-1)/2)*force_step} {lead_time+6*step_time+10n} {force_base+(6-(steps-1)/2)*force_step}
+ {lead_time+7*step_time} {force_base+(6-(steps-1)/2)*force_step} {lead_time+7*step_time+10n} {force_base+(7-(steps-1)/2)*force_step}
+ {lead_time+8*step_time} {force_base+(7-(steps-1)/2)*force_step} {lead_time+8*step_time+10n} {force_base+(8-(steps-1)/2)*force_step})
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 {dvdd}
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

* REFERENCE CLOCK AND RESET
* Rising edges are centred on 10.5 ns + n * 50 ns.
Vclk clk_source 0 pulse(0 {dvdd} 10n 1n 1n 24n 50n)
Rclk clk_source clk_ref_pin 50
Cclk clk_ref_pin 0 50f
Vrst rst_source 0 pwl(0 0 77n 0 78n {dvdd})
Rrst rst_source rst_n_pin 50
Crst rst_n_pin 0 20f
Vtest_clkout test_clkout_pin 0 0
Vsite site_pin 0 0
Valternate alternate_pin 0 0

* COUNTER
.include benches/cosim/counter.inc

* CLOCK-EDGE CURRENT OF THE COUNTER
* 48 of the counter's 69 flip-flops ran on clk_ref before the site select,
* whose eight more on clk_ref add about 0.07 pC at a rising edge and 0.14 pC
* at a falling one, which the figures below leave out. From the typical 1.2 V
* Liberty of sg13g2_stdcell, sg13g2_dfrbp_1 draws 0.011 pJ (9 fC) at a rising
* clock without a change of Q, 0.021 pJ (18 fC) at a falling one, and has
* 2.8 fF on CLK. A tree of one buf_8 and four buf_4 draws about 0.11 pJ
* (90 fC) per edge.
* Rising edge: 48 x 9 fC, 300 fF of clock net (pins, buffer inputs and about
* 750 um of wire at 0.2 fF/um) charged to 1.2 V, 90 fC in the tree, and about
* four flip-flops that change state with their logic at 37 fC each: 1.0 pC.
* Falling edge: 48 x 18 fC and 90 fC in the tree: 0.9 pC. The clock net
* discharges into the local ground and is not counted again.
* Each charge is drawn as a triangle 0.5 ns wide that starts at the clock
* edge's midpoint. No decoupling is assumed between dvdd and the digital
* return, so the whole pulse comes back through the shared bond wire.
Ilogic_rise dvdd vss_digital pulse(0 {logic_charge*2*1.0p/0.5n} 10.5n 0.25n 0.25n 0 50n)
Ilogic_fall dvdd vss_digital pulse(0 {logic_charge*2*0.9p/0.5n} 35.5n 0.25n 0.25n 0 50n)

* THRESHOLD DISTURBANCE
* vh shows 3.1 kOhm at 20 MHz (its 2 pF with the comparator's input), so
* 0.325 uA gives 1 mV peak between the upper threshold and the ramp.
Ithreshold 0 xsensor.vh sin(0 {threshold_current} 20meg 10.5n)

.save v(osc) v(clk_ref_pin) v(force_source) v(xsensor.vh) v(vss_analog)
.control
* Where Newton's method fails (ss at -40 C), a 6 us run from a 1 us supply ramp
* finds the operating point instead.
optran 1 1 1 0.5n 6u 1u

let stop = lead_time + steps * step_time
tran 0.5n $&stop

* every edge of osc, for the phase analysis of scripts/pull_sweep
wrdata pull_osc.txt v(osc) v(xsensor.vh)-v(vss_analog)

* STEPS
* The spans are taken with trig and targ, because a measured time is kept to
* seven digits only, which is 1 ps at a few microseconds.
set numdgt=10
let step = 0
while step < steps
  let window_start = lead_time + step * step_time + settle_time
  let last_edge = periods + 1
  meas tran span trig v(osc) val=0.6 rise=1 td=$&window_start targ v(osc) val=0.6 rise=$&last_edge td=$&window_start
  meas tran lag trig v(clk_ref_pin) val=0.6 rise=1 td=$&window_start targ v(osc) val=0.6 rise=1 td=$&window_start
  meas tran force find v(force_source) at=$&window_start
  let force_mv_$&step = 1e3 * force
  let freq_mhz_$&step = periods / span / 1e6
  let offset_ppm_$&step = 1e6 * (periods * 50n / span - 1)
  let lag_ns_$&step = 1e9 * lag
  print force_mv_$&step freq_mhz_$&step offset_ppm_$&step lag_ns_$&step
  let step = step + 1
end
.endc
.end
