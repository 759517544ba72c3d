snaptherm supply split, sensing mode with the blocks on separate analog supplies

* SUPPLIES
* Each block group gets its own avdd, so a step of one shows its share of the change.
* The regulator shares the V-to-I converter's bias, so it counts with that group,
* and the core runs from vreg alone.
.param vbg = {vdd}
.param vvi = {vdd}
Vavdd_bg avdd_bg 0 pwl(0 0 1u {vbg})
Vavdd_vi avdd_vi 0 pwl(0 0 1u {vvi})
Vdvdd dvdd 0 {dvdd}

* BLOCKS
.include circuits/snaptherm_bandgap.spice
Xbandgap avdd_bg 0 vptat vh vl ibias_op ibias_cmp_bg snaptherm_bandgap
Xvi avdd_vi 0 vptat vptat_site force_pin force_hv force_hv_n 0 avdd_vi ibias_op fgate fgate ich_vi idis_vi icmp_h icmp_l
+ snaptherm_vi
Xlevel_up test_force_pin force_hv force_hv_n avdd_vi dvdd 0 snaptherm_level_up
Xreg avdd_vi 0 vh ibias_op vreg vreg snaptherm_reg
Xosc vreg 0 vh vl ich idis icmp_h icmp_l ibias_cmp osc_hv snaptherm_osc
Xlevel_down osc_hv osc dvdd 0 snaptherm_level_down

* CURRENT PROBES
Vich ich_vi ich 0
Vidis idis_vi idis 0
Vibias ibias_cmp ibias_cmp_bg 0

* WIRE LOAD ESTIMATES
Cwire_vptat vptat 0 20f
Cwire_vh vh 0 30f
Cwire_vl vl 0 30f
Cwire_ibias_op ibias_op 0 20f
Cwire_ibias_cmp ibias_cmp 0 30f
Cwire_ich ich 0 20f
Cwire_idis idis 0 20f
Cwire_icmp_h icmp_h 0 20f
Cwire_icmp_l icmp_l 0 20f
Cwire_osc_hv osc_hv 0 20f
Cwire_osc osc 0 30f
Cwire_vreg vreg 0 40f

* SITE INPUT
* The local input is selected and the site input is held low behind its off gates.
Vptat_site vptat_site 0 0

* FORCE PIN AND TEST INPUT
Vforce force_source 0 0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f

.save v(osc) v(vreg) v(vptat) v(vh) v(vl) i(Vich) i(Vidis) i(Vibias)
.tran 0.5n 6u
.control
run
meas tran edge_first when v(osc)=0.6 rise=1 td=5u
meas tran edge_last when v(osc)=0.6 rise=11 td=5u
let freq_mhz = 10 / (edge_last - edge_first) / 1e6
meas tran vptat avg v(vptat) from=$&edge_first to=$&edge_last
meas tran vh avg v(vh) from=$&edge_first to=$&edge_last
meas tran vl avg v(vl) from=$&edge_first to=$&edge_last
meas tran ich avg i(Vich) from=$&edge_first to=$&edge_last
meas tran idis avg i(Vidis) from=$&edge_first to=$&edge_last
meas tran ibias avg i(Vibias) from=$&edge_first to=$&edge_last
meas tran vreg avg v(vreg) from=$&edge_first to=$&edge_last
print freq_mhz
.endc
.end
