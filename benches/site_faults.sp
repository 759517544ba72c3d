snaptherm site line faults, analog chain with the site selected

* SUPPLIES
* The run starts from the settled operating point.
.param supply={vdd} start_force=1 start_vin=1.55
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel_pin osc snaptherm

* FORCE PIN AND TEST INPUTS
* 1.55 V in force mode is above the 1.51 V that vptat reaches at 125 C with
* mismatch, so its frequency is the top of every in-range reading.
.param force_on=1
Vforce force_source 0 1.55
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 {force_on*dvdd}
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 {dvdd}
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

* LINE FAULTS
* vptat_site shorted to vss at the macro, and the site's supply pulled down
* at the site once its avdd line is broken. Both are open until their run.
Rshort xsensor.vptat_site 0 1e12
Rsite_down xsensor.site_avdd 0 1e12

.save v(osc) v(xsensor.xvi.vfb)
.control
* Where Newton's method fails (ss at -40 C), a 6 us run from a 1 us supply ramp
* finds the operating point instead.
optran 1 1 1 0.5n 6u 1u

* in-range ceiling, force mode at 1.55 V
tran 0.5n 0.7u
meas tran period_ceiling trig v(osc) val=0.6 td=0.25u rise=1 targ v(osc) val=0.6 td=0.25u rise=9
set period_ceiling = "$&period_ceiling"

* open vptat_site line, site selected
* The bleed has charged the line filter to its final level at the operating point.
alterparam force_on=0
reset
alter @r.xsensor.rline_vptat[resistance]=1e12
tran 0.5n 0.7u
meas tran period_open trig v(osc) val=0.6 td=0.25u rise=1 targ v(osc) val=0.6 td=0.25u rise=9
set period_open = "$&period_open"

* grounded line
* The frequency follows the voltage across the converter's R, vfb: 19 MHz at
* 1 V, and the counter reads 0 below 3.64 MHz.
reset
alter @rshort[resistance]=1
tran 0.5n 0.5u
meas tran grounded_vfb max v(xsensor.xvi.vfb) from=0.3u to=0.5u
set grounded_vfb = "$&grounded_vfb"

* site without supply, its avdd line broken
reset
alter @r.xsensor.rline_avdd[resistance]=1e12
alter @rsite_down[resistance]=1k
tran 0.5n 0.5u
meas tran unpowered_vfb max v(xsensor.xvi.vfb) from=0.3u to=0.5u

let ceiling_mhz = 8 / $period_ceiling / 1e6
let open_mhz = 8 / $period_open / 1e6
let open_margin_pct = 100 * ($period_ceiling / $period_open - 1)
let grounded_vfb_mv = 1000 * $grounded_vfb
let unpowered_vfb_mv = 1000 * unpowered_vfb
print ceiling_mhz open_mhz open_margin_pct grounded_vfb_mv unpowered_vfb_mv
.endc
.end
