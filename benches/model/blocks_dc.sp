bandgap, V-to-I converter and regulator at one temperature, for the model

* .noise needs the sparse solver, not the KLU that the configuration sets.
.option sparse

* The model bench prepends the kit header, the netlist, a .param line with
* run_temp, supply_slopes, force_points, force_state_us and core_point, and a
* starting guess: the operating point of the neighbouring run, or the
* sensor's settled start for the first. It reads what the control block prints and
* the operating points it writes into the run folder.

* SENSOR WITHOUT ITS OSCILLATOR CORE
* Instances, their order and net names follow circuits/snaptherm.spice. The
* same order draws the same mismatch in each block as in the core runs, the
* sensor's starting guesses serve here, and the operating points written
* here serve the core runs.
.include circuits/snaptherm_bandgap.spice
.subckt model_chain avdd dvdd vss force test_force
Xbandgap avdd vss vptat vh vl ibias_op ibias_cmp snaptherm_bandgap
Xvi avdd vss vptat vptat_site force force_hv force_hv_n vss avdd ibias_op follower_gate follower_gate ich idis icmp_h icmp_l
+ snaptherm_vi
Xlevel_up test_force force_hv force_hv_n avdd dvdd vss snaptherm_level_up
Xreg avdd vss vh ibias_op vreg vreg snaptherm_reg

* second site and its lines, local input selected
Xsite site_avdd site_vss site_rp_return site_vptat site_pa site_pb site_vgn site_vcas snaptherm_ptat
Xsite_input avdd vss ibias_op vptat_site snaptherm_site_input
Rline_avdd avdd site_avdd 26
Cline_avdd site_avdd vss 100f
Rline_vss site_vss vss 26
Cline_vss site_vss vss 100f
Rline_rp_return site_rp_return vss 52
Cline_rp_return site_rp_return vss 50f
Rline_vptat site_vptat vptat_site 103
Cline_vptat_site site_vptat vss 125f
Cline_vptat_macro vptat_site vss 125f

* core loads
* Each output sits at its voltage in the running core; the source reads its current.
Vich ich vss 0.85
Vidis idis vss 0.81
Vicmp_h icmp_h vss 1.75
Vicmp_l icmp_l vss 1.54
Vibias_cmp ibias_cmp vss 1.72
Iload vreg vss 160u
.ends

* At 3.3 V, where the tester trims, whatever the corner's own supply.
.param supply=3.3 start_force=0 start_vin=0.84
Vavdd avdd 0 dc {supply} ac 1
Vdvdd dvdd 0 {dvdd}
* The transient of the force run switches to force mode at 0.2 us and steps
* the force pin from 0.7 to 1.0 and 1.4 V.
Vforce force 0 pwl(0 0.7 1.5u 0.7 1.51u 1.0 2.5u 1.0 2.51u 1.4)
Vtest_force test_force 0 pwl(0 0 0.2u 0 0.21u {dvdd*force_points})
Xsensor avdd dvdd 0 force test_force model_chain

* KIT RAMP CAPACITOR AND SERIES RESISTOR
* The same devices as the core's XCR and XRS, measured alone.
XCR cap_top 0 cap_cmim w=40.1u l=40.1u
Vcap cap_drive cap_top dc 0 ac 1
Vcap_ground cap_drive 0 0
XRS rs_top 0 0 rppd w=2u l=7u b=0
Irs 0 rs_top 100u

.csparam dvdd_level={dvdd}
.csparam run_temp={run_temp}
.csparam supply_slopes={supply_slopes}
.csparam force_points={force_points}
.csparam force_state_us={force_state_us}
.csparam core_point={core_point}

.control
* SENSING MODE
* ngspice's DC sweeps are not used: their points after the first moved by up
* to 1.5 % (temperature) and 0.06 % (supply) from operating points solved on
* their own.
op
echo "block_point $&run_temp 3.3 $&v(xsensor.vptat) $&v(xsensor.vh) $&v(xsensor.vl) $&v(xsensor.vreg) $&i(v.xsensor.vich) $&i(v.xsensor.vidis) $&i(v.xsensor.vicmp_h) $&i(v.xsensor.vicmp_l) $&i(v.xsensor.vibias_cmp) $&v(rs_top) $&v(xsensor.vptat_site)"
print all > op_sensing.txt

* SUPPLY SLOPES
* The ends of the supply range are taken as the 3.3 V point plus 0.3 V times
* the slope from avdd at 1 Hz. Operating points solved at 3.0 V failed in
* some corners and samples, even through ngspice's transient fallback.
if supply_slopes
  ac lin 1 1 1
  let slope_vptat = real(v(xsensor.vptat))
  let slope_vh = real(v(xsensor.vh))
  let slope_vl = real(v(xsensor.vl))
  let slope_vreg = real(v(xsensor.vreg))
  let slope_ich = real(i(v.xsensor.vich))
  let slope_idis = real(i(v.xsensor.vidis))
  let slope_icmp_h = real(i(v.xsensor.vicmp_h))
  let slope_icmp_l = real(i(v.xsensor.vicmp_l))
  let slope_ibias = real(i(v.xsensor.vibias_cmp))
  let slope_vptat_site = real(v(xsensor.vptat_site))
  echo "supply_slope $&run_temp $&slope_vptat $&slope_vh $&slope_vl $&slope_vreg $&slope_ich $&slope_idis $&slope_icmp_h $&slope_icmp_l $&slope_ibias $&slope_vptat_site"
end

* NOISE OF THE V-TO-I INPUT
* vfb carries the V-to-I input as the current sees it, vptat and op-amp
* noise included, over the band that a 100 us conversion passes.
if core_point
  noise v(xsensor.xvi.vfb) vavdd dec 10 10 10k
  let vfb_noise_uv = onoise_total * 1e6
  echo "noise_point $&run_temp $&vfb_noise_uv"
end

* V-TO-I TRANSFER IN FORCE MODE AND RAMP CAPACITANCE
* A transient from the operating point in sensing mode, read at the end of
* each force step. Operating points solved in force mode from the sensing
* mode's starting guess failed in some mismatch samples. A second run keeps
* only its points up to force_state_us (2.5 us ends on the 1.0 V step, 3.6 us
* on the 1.4 V step), written out as the starting guess of the forced core
* run.
if force_points
  tran 5n 3.5u
  foreach stop 1.5u 2.5u 3.5u
    meas tran force_end find v(force) at=$stop
    meas tran ich_end find i(v.xsensor.vich) at=$stop
    meas tran idis_end find i(v.xsensor.vidis) at=$stop
    meas tran icmp_h_end find i(v.xsensor.vicmp_h) at=$stop
    meas tran icmp_l_end find i(v.xsensor.vicmp_l) at=$stop
    echo "transfer_point $&run_temp $&force_end $&ich_end $&idis_end $&icmp_h_end $&icmp_l_end"
  end
  destroy all
  let state_stop = force_state_us * 1e-6
  let state_start = state_stop - 20e-9
  tran 5n $&state_stop $&state_start 5n
  set filetype=ascii
  write force_run.raw
  if run_temp = 27
    ac lin 1 1meg 1meg
    let cap_pf = -imag(i(vcap)) / (2 * pi * 1e6) * 1e12
    echo "cap_pf = $&cap_pf"
  end
end
.endc
.end
