snaptherm alternate mode, whole sensor with the counter RTL: a site and a local conversion

* The bench prepends .param short_r, 1 Ohm for the grounded-line run and
* 1 TOhm for the normal one.

* SUPPLIES
* The run starts from the settled operating point.
.param supply={vdd} start_force=0 start_vin=0.84
Vavdd avdd 0 {supply}
Vdvdd dvdd 0 {dvdd}
.include benches/settled_start.inc

* SENSOR
.include circuits/snaptherm.spice
Xsensor avdd dvdd 0 force_pin test_force_pin site_sel osc snaptherm

* FORCE PIN AND TEST INPUTS
Vforce force_source 0 0
Rforce force_source force_pin 1k
Vtest_force test_force_source 0 0
Rtest_force test_force_source test_force_pin 50
Ctest_force test_force_pin 0 20f
Vtest_clkout test_clkout_pin 0 0
Vsite site_pin 0 0
Valternate alternate_source 0 {dvdd}
Ralternate alternate_source alternate_pin 50
Calternate alternate_pin 0 20f

* LINE FAULT
Rshort xsensor.vptat_site 0 {short_r}

* REFERENCE CLOCK AND RESET
* The discarded first conversion (local) runs its window and most of its gap
* on a 200 MHz reference, as in benches/conversion.sp, and site_sel turns to
* the site at WINDOW + ACK_LIMIT of it, about 660 ns. alternate rising after
* reset restarts the cycle, three cycles later than in conversion.sp. The
* reference is 20 MHz from 715 ns: the site's window from 1.617 us, site_sel
* back to local 3 cycles after it, and the local window from 8.217 us. The
* 200 MHz reference ends the local conversion's gap from 13.915 us.
Vclk_fast clk_fast 0 pulse(0 {dvdd} 0 0.5n 0.5n 2n 5n 134)
Vclk clk_tail clk_fast pulse(0 {dvdd} 715n 1n 1n 24n 50n 264)
Vclk_tail clk_source clk_tail pulse(0 {dvdd} 13915n 0.5n 0.5n 2n 5n 19)
Rclk clk_source clk_ref_pin 50
Cclk clk_ref_pin 0 50f
Vrst rst_source 0 pwl(0 0 77n 0 78n {dvdd})
Rrst rst_source rst_n_pin 50
Crst rst_n_pin 0 20f

* COUNTER
.include benches/cosim/counter.inc

.save v(osc) v(done) v(count_site) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)

.option reltol=1e-3

* The site's count is published at 8.217 us and the local one at 14.006 us.
.control
optran 1 1 1 0.5n 6u 1u
tran 0.5n 14.02u
meas tran site_bit0 find v(count0) at=8.24u
meas tran site_bit1 find v(count1) at=8.24u
meas tran site_bit2 find v(count2) at=8.24u
meas tran site_bit3 find v(count3) at=8.24u
meas tran site_bit4 find v(count4) at=8.24u
meas tran site_bit5 find v(count5) at=8.24u
meas tran site_bit6 find v(count6) at=8.24u
meas tran site_bit7 find v(count7) at=8.24u
meas tran site_bit8 find v(count8) at=8.24u
meas tran site_bit9 find v(count9) at=8.24u
meas tran site_bit10 find v(count10) at=8.24u
meas tran site_bit11 find v(count11) at=8.24u
meas tran local_bit0 find v(count0) at=14.015u
meas tran local_bit1 find v(count1) at=14.015u
meas tran local_bit2 find v(count2) at=14.015u
meas tran local_bit3 find v(count3) at=14.015u
meas tran local_bit4 find v(count4) at=14.015u
meas tran local_bit5 find v(count5) at=14.015u
meas tran local_bit6 find v(count6) at=14.015u
meas tran local_bit7 find v(count7) at=14.015u
meas tran local_bit8 find v(count8) at=14.015u
meas tran local_bit9 find v(count9) at=14.015u
meas tran local_bit10 find v(count10) at=14.015u
meas tran local_bit11 find v(count11) at=14.015u
meas tran site_flag find v(count_site) at=8.24u
meas tran local_flag find v(count_site) at=14.015u
meas tran done_site max v(done) from=8.2u to=8.27u
meas tran done_local max v(done) from=13.99u to=14.02u
meas tran local_period trig v(osc) val=0.6 td=8.4u rise=1 targ v(osc) val=0.6 td=8.4u rise=81

* A d_cosim model that fails to load only warns, so no done pulse means no count.
if done_site < 0.6 or done_local < 0.6
  echo "site_alternate: done never pulsed, no count"
  quit 1
end

let site_count = floor((site_bit0 + 2*site_bit1 + 4*site_bit2 + 8*site_bit3 + 16*site_bit4 + 32*site_bit5 + 64*site_bit6 + 128*site_bit7 + 256*site_bit8 + 512*site_bit9 + 1024*site_bit10 + 2048*site_bit11) / 1.2 + 0.5)
let local_count = floor((local_bit0 + 2*local_bit1 + 4*local_bit2 + 8*local_bit3 + 16*local_bit4 + 32*local_bit5 + 64*local_bit6 + 128*local_bit7 + 256*local_bit8 + 512*local_bit9 + 1024*local_bit10 + 2048*local_bit11) / 1.2 + 0.5)
let site_named = floor(site_flag / 1.2 + 0.5)
let local_named = floor(local_flag / 1.2 + 0.5)
let local_mhz = 80 / local_period / 1e6
print site_count local_count site_named local_named local_mhz
.endc
.end
