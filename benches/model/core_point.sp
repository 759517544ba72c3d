oscillator core at one temperature, fed by the sensor's own blocks, for the model

* The model bench prepends the kit header, the netlist, a .param line with
* force_mode, force_level and tstop, and .nodeset lines for every node of the
* bandgap, V-to-I converter and regulator from its own operating point at the
* same temperature and mode, so that the run starts settled.

* SUPPLIES
* At 3.3 V, where the tester trims; the block runs carry the supply term.
.param supply=3.3 start_force={force_mode}
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_core.inc
.include benches/settled_site.inc
.include benches/settled_level_site.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel_pin osc snaptherm

* FORCE PIN AND TEST INPUT
Vforce force_source 0 {force_level}
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 {dvdd*force_mode}
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vsite_sel site_sel_source 0 0
Rsite_sel site_sel_source site_sel_pin 50
Csite_sel site_sel_pin 0 20f

.save v(osc) v(xsensor.xosc.ramp) v(xsensor.vh) v(xsensor.vl)
.tran 0.5n {tstop}

.control
run

* SECOND PERIOD
meas tran t2 when v(osc)=0.6 rise=2
meas tran t3 when v(osc)=0.6 rise=3
let period_ns = (t3 - t2) * 1e9

* THRESHOLDS AT THE RAMP'S CROSSINGS
meas tran up when v(xsensor.xosc.ramp)=v(xsensor.vh) rise=2
meas tran down when v(xsensor.xosc.ramp)=v(xsensor.vl) fall=2
meas tran vh_cross find v(xsensor.vh) at=up
meas tran vl_cross find v(xsensor.vl) at=down
echo "period_ns = $&period_ns"
echo "vh_cross = $&vh_cross"
echo "vl_cross = $&vl_cross"
.endc
.end
