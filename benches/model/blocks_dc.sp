bandgap, V-to-I converter and regulator against temperature and supply, for the model

* The model bench prepends the kit header and the netlist, and reads the
* files that the control block writes into the run folder.

* SENSOR WITHOUT ITS OSCILLATOR CORE
* Instances, their order and net names follow circuits/snaptherm.spice. The
* same order draws the same mismatch in each block as in the core runs, the
* sensor's starting guesses serve here, and the operating points written
* here serve the core runs.
.subckt model_chain avdd dvdd vss force test_force
Xbandgap avdd vss vptat vh vl ibias_op ibias_cmp snaptherm_bandgap
Xvi avdd vss vptat force force_hv force_hv_n ibias_op follower_gate follower_gate ich idis icmp_h icmp_l snaptherm_vi
Xlevel_up test_force force_hv force_hv_n avdd dvdd vss snaptherm_level_up
Xreg avdd vss vh ibias_op vreg vreg snaptherm_reg

* core loads
* Each output sits at its voltage in the running core; the source reads its current.
Vich ich vss 0.85
Vidis idis vss 0.81
Vicmp_h icmp_h vss 1.75
Vicmp_l icmp_l vss 1.54
Vibias_cmp ibias_cmp vss 1.72
Iload vreg vss 160u
.ends

.param supply={vdd} start_force=0 start_vin=0.84
Vavdd avdd 0 dc {supply} ac 1
Vdvdd dvdd 0 {dvdd}
Vforce force 0 1.0
Vtest_force test_force 0 0
Xsensor avdd dvdd 0 force test_force model_chain
.include benches/settled_blocks.inc

* KIT RAMP CAPACITOR AND SERIES RESISTOR
* The same devices as the core's XCR and XRS, measured alone.
XCR cap_top 0 cap_cmim w=40.1u l=40.1u
Vcap cap_drive cap_top dc 0 ac 1
Vcap_ground cap_drive 0 0
XRS rs_top 0 0 rppd w=2u l=7u b=0
Irs 0 rs_top 100u

.csparam dvdd_level={dvdd}

.control
* BLOCKS AGAINST TEMPERATURE AND SUPPLY
* One operating point each, sensing mode: ten temperatures at 3.3 V, and the
* supply's ends at three of them. ngspice's DC sweeps are not used: their
* points after the first moved by up to 1.5 % (temperature) and 0.06 %
* (supply) from operating points solved on their own. A failed operating
* point falls back to ngspice's transient one, which the bench checks
* through vptat.
foreach t -40 -20 0 20 30 50 75 100 110 125
  option temp=$t
  op
  echo "block_point $t 3.3 $&v(xsensor.vptat) $&v(xsensor.vh) $&v(xsensor.vl) $&v(xsensor.vreg) $&i(v.xsensor.vich) $&i(v.xsensor.vidis) $&i(v.xsensor.vicmp_h) $&i(v.xsensor.vicmp_l) $&i(v.xsensor.vibias_cmp) $&v(rs_top)"
end
foreach t -40 30 125
  option temp=$t
  foreach point 3.0 3.6
    alter vavdd dc=$point
    op
    echo "block_point $t $point $&v(xsensor.vptat) $&v(xsensor.vh) $&v(xsensor.vl) $&v(xsensor.vreg) $&i(v.xsensor.vich) $&i(v.xsensor.vidis) $&i(v.xsensor.vicmp_h) $&i(v.xsensor.vicmp_l) $&i(v.xsensor.vibias_cmp) $&v(rs_top)"
  end
  alter vavdd dc=3.3
end
option temp=27

* V-TO-I TRANSFER IN FORCE MODE
alter vtest_force dc=$&dvdd_level
foreach level 0.7 1.0 1.4
  alter vforce dc=$level
  op
  echo "transfer_point $level $&i(v.xsensor.vich) $&i(v.xsensor.vidis) $&i(v.xsensor.vicmp_h) $&i(v.xsensor.vicmp_l)"
end
print all > op_force.txt
alter vforce dc=1.0
alter vtest_force dc=0

* RAMP CAPACITANCE
ac lin 1 1meg 1meg
let cap_pf = -imag(i(vcap)) / (2 * pi * 1e6) * 1e12
echo "cap_pf = $&cap_pf"

* OPERATING POINTS AND NOISE AT THE CORE RUNS' TEMPERATURES
* The core runs are made at 3.3 V, where the tester trims.
* vfb carries the V-to-I input as the current sees it, vptat and op-amp
* noise included, over the band that a 100 us conversion passes.
foreach t -40 27 125
  option temp=$t
  op
  print all > op_{$t}.txt
  noise v(xsensor.xvi.vfb) vavdd dec 10 10 10k
  let vfb_noise_uv = onoise_total * 1e6
  echo "noise_point $t $&vfb_noise_uv"
end
.endc
.end
