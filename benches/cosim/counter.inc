* COUNTER RTL THROUGH D_COSIM
.model counter_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/snaptherm_counter_w100.vvp"]
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=0.2n t_fall=0.2n
abridge_in [clk_ref_pin rst_n_pin test_force_pin test_clkout_pin site_pin alternate_pin osc]
+ [d_clk_ref d_rst_n d_test_force d_test_clkout d_site d_alternate d_osc] to_digital
acounter [d_clk_ref d_rst_n d_test_force d_test_clkout d_site d_alternate d_osc]
+ [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_done d_clk_test d_site_sel d_count_site] counter_rtl
abridge_out [d_count11 d_count10 d_count9 d_count8 d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_done d_clk_test d_site_sel d_count_site]
+ [count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 done clk_test site_sel count_site] to_analog
