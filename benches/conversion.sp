snaptherm conversion, whole sensor with the counter RTL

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
Valternate alternate_pin 0 0

* REFERENCE CLOCK AND RESET
* The counter discards its first conversion after reset, so the bench runs
* that conversion's window and most of its gap on a 200 MHz reference (134
* edges, the last at 665 ns) and returns to 20 MHz from 715 ns for the rest
* of the gap, which the oscillator domain must see low, for the counted
* window and for twelve cycles after it, where ack must fall. The 200 MHz
* reference then ends the gap from 7.165 us. Reset is released between two
* edges of the fast clock.
Vclk_fast clk_fast 0 pulse(0 {dvdd} 0 0.5n 0.5n 2n 5n 134)
Vclk clk_tail clk_fast pulse(0 {dvdd} 715n 1n 1n 24n 50n 129)
Vclk_tail clk_source clk_tail pulse(0 {dvdd} 7165n 0.5n 0.5n 2n 5n 19)
Rclk clk_source clk_ref_pin 50
Cclk clk_ref_pin 0 50f
Vrst rst_source 0 pwl(0 0 77n 0 78n {dvdd})
Rrst rst_source rst_n_pin 50
Crst rst_n_pin 0 20f

* COUNTER
.include benches/cosim/counter.inc

.save v(osc) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
+ v(count6) v(count7) v(count8) v(count9) v(count10) v(count11)

* The count needs about 1 % accuracy. reltol = 1e-3 moves the frequency by about 0.1 %
* and halves the run.
.option reltol=1e-3

* The counted conversion's gate is high from 1.465 to 6.465 us, its done
* from 7.255 to 7.26 us, and the count is read just after that pulse.
.control
* Where Newton's method fails (ss at -40 C), a 6 us run from a 1 us supply ramp
* finds the operating point instead.
optran 1 1 1 0.5n 6u 1u
tran 0.5n 7.27u
meas tran bit0 find v(count0) at=7.265u
meas tran bit1 find v(count1) at=7.265u
meas tran bit2 find v(count2) at=7.265u
meas tran bit3 find v(count3) at=7.265u
meas tran bit4 find v(count4) at=7.265u
meas tran bit5 find v(count5) at=7.265u
meas tran bit6 find v(count6) at=7.265u
meas tran bit7 find v(count7) at=7.265u
meas tran bit8 find v(count8) at=7.265u
meas tran bit9 find v(count9) at=7.265u
meas tran bit10 find v(count10) at=7.265u
meas tran bit11 find v(count11) at=7.265u
meas tran done_high max v(done) from=7.2u to=7.27u
meas tran osc_period trig v(osc) val=0.6 td=2u rise=1 targ v(osc) val=0.6 td=2u rise=51

* A d_cosim model that fails to load only warns, so no done pulse means no count.
if done_high < 0.6
  echo "conversion: done never pulsed, no count"
  quit 1
end

let low_bits = bit0 + 2*bit1 + 4*bit2 + 8*bit3 + 16*bit4 + 32*bit5
let high_bits = 64*bit6 + 128*bit7 + 256*bit8 + 512*bit9 + 1024*bit10 + 2048*bit11
let count = floor((low_bits + high_bits) / 1.2 + 0.5)
let osc_mhz = 50 / osc_period / 1e6
print count osc_mhz
.endc
.end
