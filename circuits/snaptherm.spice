.include snaptherm_bandgap.spice

.subckt snaptherm avdd dvdd vss force test_force site_sel osc

* BIAS AND THRESHOLDS
Xbandgap avdd vss vptat vh vl ibias_op ibias_cmp snaptherm_bandgap

* V-TO-I WITH SITE AND FORCE SELECT
Xvi avdd vss vptat vptat_site force force_hv force_hv_n site_hv site_hv_n ibias_op follower_gate follower_gate ich idis icmp_h icmp_l snaptherm_vi
Xlevel_up test_force force_hv force_hv_n avdd dvdd vss snaptherm_level_up

* CORE SUPPLY
* The regulator senses vreg at the core's supply pin.
Xreg avdd vss vh ibias_op vreg vreg snaptherm_reg

* SECOND SENSING SITE
* The site's core and its input come straight after the regulator, so that the
* model's block runs, which hold every instance up to here, draw the same
* mismatch for them as the whole sensor does.
Xsite site_avdd site_vss site_rp_return site_vptat site_pa site_pb site_vgn site_vcas snaptherm_ptat
Xsite_input avdd vss ibias_op vptat_site snaptherm_site_input

* OSCILLATOR CORE
Xosc vreg vss vh vl ich idis icmp_h icmp_l ibias_cmp osc_hv snaptherm_osc
Xlevel_down osc_hv osc dvdd vss snaptherm_level_down

* SITE SELECT
Xlevel_site site_sel site_hv site_hv_n avdd dvdd vss snaptherm_level_up

* SITE LINES
* 1 mm of Metal3 each at its high-end 103 mOhm/sq. site_vss and
* site_rp_return join vss at the macro. The supply and return lines carry
* their capacitance at the site's end. vptat, 1 um wide between two grounded
* shields 0.5 um away with 0.25 fF/um in all, is a pi section.
Rline_avdd avdd site_avdd 26
Cline_avdd site_avdd vss 100f
Rline_vss site_vss vss 26
Cline_vss site_vss vss 100f
Rline_rp_return site_rp_return vss 52
Cline_rp_return site_rp_return vss 50f
Rline_vptat site_vptat vptat_site 103
Cline_vptat_site site_vptat vss 125f
Cline_vptat_macro vptat_site vss 125f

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
Cwire_site_hv site_hv vss 30f
Cwire_site_hv_n site_hv_n vss 30f
Cwire_osc_hv osc_hv vss 20f
Cwire_osc osc vss 30f
Cwire_vreg vreg vss 40f
.ends
