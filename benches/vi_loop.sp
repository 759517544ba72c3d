V-to-I loop gain, broken between the op-amp output and the follower gate

.param vin_dc=0.7 supply_drop=0

* SUPPLY AND INPUTS
Vavdd avdd 0 {vdd-supply_drop}
Vptat vptat 0 {vin_dc}
Vforce force 0 0
Vfhv force_hv 0 0
Vfhvn force_hv_n avdd 0
* local input selected, the site input held low behind its off gates
Vptat_site vptat_site 0 0
* bandgap bias sink
Ibias ibias_op 0 10u

X1 avdd 0 vptat vptat_site force force_hv force_hv_n 0 avdd ibias_op opout fgate ich idis icmp_h icmp_l snaptherm_vi

* LOOP BREAK
* DC closed through the inductor, AC injected through the capacitor
Lbreak opout fgate 1e6
Cinject inject fgate 1
Vinject inject 0 dc 0 ac 1

* FOLLOWER REPLICA ON OPOUT
* The inductor opens opout at AC, so a copy of the follower with its resistor
* and drain diode loads it as in the closed loop. It runs from a supply of its
* own to keep its current out of iavdd_ua.
Vrep avdd_rep 0 {vdd-supply_drop}
XMFR fdrain_rep opout vfb_rep 0 sg13_hv_nmos w=45u l=0.6u ng=4 as=13.5p ad=13.5p ps=92.4u pd=92.4u
XR1R vfb_rep 0 0 rppd w=2u l=154.5u b=0
XMDR fdrain_rep fdrain_rep avdd_rep avdd_rep sg13_hv_pmos w=40u l=1u ng=4 as=12p ad=12p ps=82.4u pd=82.4u

* LOADS
* ramp switch, resistor sets the pin near 1 V
Vich ich ich_m 0
Rich ich_m 0 20k
Cich ich 0 100f
* discharge mirror diode
Vidis idis idis_m 0
XMdis idis_m idis_m 0 0 sg13_hv_nmos w=20u l=1u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
Cidis idis 0 100f
* comparator input pairs at the thresholds
Vvh vh 0 1.08
Vvl vl 0 0.58
Vicmph icmp_h icmp_h_m 0
XMch1 0 vh icmp_h_m icmp_h_m sg13_hv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMch2 0 vh icmp_h_m icmp_h_m sg13_hv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
Vicmpl icmp_l icmp_l_m 0
XMcl1 0 vl icmp_l_m icmp_l_m sg13_hv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=40.6u pd=40.6u
XMcl2 0 vl icmp_l_m icmp_l_m sg13_hv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=40.6u pd=40.6u

.control
* A failed measure keeps the -1 and -999 defaults, so the row fails instead of reusing a value.

* LOOP GAIN AT 0.7 V
ac dec 40 1k 2g
let loop_gain = -v(opout)/v(fgate)
let mag = db(loop_gain)
let phase = 180/pi*cph(loop_gain)
let ugf_0v7 = -1
let phase_0v7 = -999
meas ac ugf_0v7 when mag=0 fall=1
meas ac phase_0v7 find phase at=ugf_0v7
let pm_0v7 = 180 + phase_0v7
set pm_0v7 = $&pm_0v7
set ugf_0v7 = $&ugf_0v7

* LOOP GAIN AT 1.4 V
alterparam vin_dc=1.4
reset
ac dec 40 1k 2g
let loop_gain = -v(opout)/v(fgate)
let mag = db(loop_gain)
let phase = 180/pi*cph(loop_gain)
let ugf_1v4 = -1
let phase_1v4 = -999
meas ac ugf_1v4 when mag=0 fall=1
meas ac phase_1v4 find phase at=ugf_1v4
let pm_1v4 = 180 + phase_1v4
set pm_1v4 = $&pm_1v4
set ugf_1v4 = $&ugf_1v4

* LOOP GAIN AT 1.55 V
* vptat reaches about 1.51 V at 125 C with mismatch, above the force range.
alterparam vin_dc=1.55
reset
ac dec 40 1k 2g
let loop_gain = -v(opout)/v(fgate)
let mag = db(loop_gain)
let phase = 180/pi*cph(loop_gain)
let ugf_1v55 = -1
let phase_1v55 = -999
meas ac ugf_1v55 when mag=0 fall=1
meas ac phase_1v55 find phase at=ugf_1v55
let pm_1v55 = 180 + phase_1v55
set pm_1v55 = $&pm_1v55

* SLOPE FROM 1.4 TO 1.55 V AGAINST 1.0 TO 1.4 V, 0.3 V BELOW NOMINAL SUPPLY
* The load is scaled with the input so the pin stays near 1 V, as at the ramp.
alterparam supply_drop=0.3
alterparam vin_dc=1.0
reset
op
set ich_at_1v0 = $&i(Vich)
alterparam vin_dc=1.4
reset
alter Rich = 14.3k
op
set ich_at_1v4 = $&i(Vich)
alterparam vin_dc=1.55
reset
alter Rich = 12.9k
op
let high_input_slope_pct = 100*((i(Vich) - $ich_at_1v4)/0.15 / (($ich_at_1v4 - $ich_at_1v0)/0.4) - 1)
set high_input_slope_pct = $&high_input_slope_pct
alterparam supply_drop=0

* CURRENTS AT 1.0 V
alterparam vin_dc=1.0
reset
op
let i_out_ua = i(Vich)*1e6
let iavdd_ua = -i(Vavdd)*1e6
let ich_idis_ratio = i(Vich)/i(Vidis)
set i_out_ua = $&i_out_ua
set ich_idis_ratio = $&ich_idis_ratio
set iavdd_ua = $&iavdd_ua
set ich_full = $&i(Vich)
alterparam supply_drop=0.3
reset
op
let ich_supply_ppm = (i(Vich) - $ich_full)/$ich_full*1e6

* SUMMARY
let pm_0v7 = $pm_0v7
let pm_1v4 = $pm_1v4
let ugf_0v7 = $ugf_0v7
let ugf_1v4 = $ugf_1v4
let i_out_ua = $i_out_ua
let iavdd_ua = $iavdd_ua
let ich_idis_ratio = $ich_idis_ratio

let phase_margin_deg = pm_0v7
if pm_1v4 < pm_0v7
  let phase_margin_deg = pm_1v4
end
let ugf_mhz = ugf_0v7/1e6
if ugf_1v4 > ugf_0v7
  let ugf_mhz = ugf_1v4/1e6
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_0v7 = $&pm_0v7"
echo "pm_1v4 = $&pm_1v4"
echo "ugf_mhz = $&ugf_mhz"
echo "i_out_ua = $&i_out_ua"
echo "iavdd_ua = $&iavdd_ua"
echo "ich_idis_ratio = $&ich_idis_ratio"
echo "ich_supply_ppm = $&ich_supply_ppm"
echo "pm_1v55 = $pm_1v55"
echo "high_input_slope_pct = $high_input_slope_pct"
.endc
.end
