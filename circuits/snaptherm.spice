.include snaptherm_bandgap.spice

.subckt snaptherm avdd dvdd vss force test_force osc

* BIAS AND THRESHOLDS
Xbandgap avdd vss vptat vh vl ibias_op ibias_cmp snaptherm_bandgap

* V-TO-I WITH FORCE SELECT
Xvi avdd vss vptat force force_hv force_hv_n ibias_op follower_gate follower_gate ich idis icmp_h icmp_l snaptherm_vi
Xlevel_up test_force force_hv force_hv_n avdd dvdd vss snaptherm_level_up

* CORE SUPPLY
* The regulator senses vreg at the core's supply pin.
Xreg avdd vss vh ibias_op vreg vreg snaptherm_reg

* OSCILLATOR CORE
Xosc vreg vss vh vl ich idis icmp_h icmp_l ibias_cmp osc_hv snaptherm_osc
Xlevel_down osc_hv osc dvdd vss snaptherm_level_down

* WIRE LOAD ESTIMATES
* Routing between blocks, taken as 0.2 fF/um over the expected run of each net.
Cwire_vptat vptat vss 20f
Cwire_vh vh vss 30f
Cwire_vl vl vss 30f
Cwire_ibias_op ibias_op vss 20f
Cwire_ibias_cmp ibias_cmp vss 30f
Cwire_ich ich vss 20f
Cwire_idis idis vss 20f
Cwire_icmp_h icmp_h vss 20f
Cwire_icmp_l icmp_l vss 20f
Cwire_force_hv force_hv vss 30f
Cwire_force_hv_n force_hv_n vss 30f
Cwire_osc_hv osc_hv vss 20f
Cwire_osc osc vss 30f
Cwire_vreg vreg vss 40f
.ends
