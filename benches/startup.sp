snaptherm start-up from a 1 us supply ramp, analog chain

* SUPPLIES
Vavdd avdd 0 pwl(0 0 1u {vdd})
Vdvdd dvdd 0 {dvdd}

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel_pin osc snaptherm

* FORCE PIN AND TEST INPUT
Vforce force_source 0 0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 0
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

.save v(osc) v(xsensor.vreg) v(xsensor.site_vptat)
* both PTAT cores' npn13G2 terminals, for VCE over the ramp
.save v(xsensor.xbandgap.xptat.c1) v(xsensor.xbandgap.xptat.b1) v(xsensor.xbandgap.xptat.c2)
.save v(xsensor.xbandgap.xptat.c3) v(xsensor.xbandgap.xptat.e3) v(xsensor.xbandgap.xptat.b3)
.save v(xsensor.xbandgap.xptat.c4) v(xsensor.xbandgap.xptat.nq)
.save v(xsensor.xsite.c1) v(xsensor.xsite.b1) v(xsensor.xsite.c2) v(xsensor.xsite.c3)
.save v(xsensor.xsite.e3) v(xsensor.xsite.b3) v(xsensor.xsite.c4) v(xsensor.xsite.nq)
.save v(xsensor.site_vss)
.tran 0.5n 7u
.control
run
meas tran first_edge when v(osc)=0.6 rise=1
wrdata osc_startup.txt v(osc)
* core supply once running, ripple included
meas tran vreg_min_v min v(xsensor.vreg) from=6u to=7u
meas tran vreg_max_v max v(xsensor.vreg) from=6u to=7u
* the site's core, started on the same ramp
meas tran site_vptat_v min v(xsensor.site_vptat) from=6u to=7u
print first_edge site_vptat_v

* LARGEST VCE OF BOTH CORES
* Q1 and the replica QC to the core's ground, Q2 to b1, Q3 to e3, Q4 to b3.
* Taken over every time point of the run, ramp and running alike.
let vce_local = vector(5)
let vce_local[0] = vecmax(v(xsensor.xbandgap.xptat.c1))
let vce_local[1] = vecmax(v(xsensor.xbandgap.xptat.c2) - v(xsensor.xbandgap.xptat.b1))
let vce_local[2] = vecmax(v(xsensor.xbandgap.xptat.c3) - v(xsensor.xbandgap.xptat.e3))
let vce_local[3] = vecmax(v(xsensor.xbandgap.xptat.c4) - v(xsensor.xbandgap.xptat.b3))
let vce_local[4] = vecmax(v(xsensor.xbandgap.xptat.nq))
let vce_site = vector(5)
let vce_site[0] = vecmax(v(xsensor.xsite.c1) - v(xsensor.site_vss))
let vce_site[1] = vecmax(v(xsensor.xsite.c2) - v(xsensor.xsite.b1))
let vce_site[2] = vecmax(v(xsensor.xsite.c3) - v(xsensor.xsite.e3))
let vce_site[3] = vecmax(v(xsensor.xsite.c4) - v(xsensor.xsite.b3))
let vce_site[4] = vecmax(v(xsensor.xsite.nq) - v(xsensor.site_vss))
let vce_local_max_v = vecmax(vce_local)
let vce_site_max_v = vecmax(vce_site)
let vce_both = vector(2)
let vce_both[0] = vce_local_max_v
let vce_both[1] = vce_site_max_v
let vce_max_v = vecmax(vce_both)
* a run cut short reports an impossible VCE
let last = length(time) - 1
if time[last] < 6.99e-6
  let vce_max_v = -1
end
echo "vce_local_max_v = $&vce_local_max_v"
echo "vce_site_max_v = $&vce_site_max_v"
echo "vce_max_v = $&vce_max_v"
.endc
.end
