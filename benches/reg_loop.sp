core supply regulator: loop gain, line regulation and output level

.param iload=250u supply={vdd}

* SUPPLY AND INPUTS
Vavdd avdd 0 {supply}
Vvh vh 0 1.045
* V-to-I bias diode with the bandgap's 10 uA sink
XMB0 ibias_op ibias_op avdd avdd sg13_hv_pmos w=16u l=2u ng=2 as=4.8p ad=4.8p ps=36.6u pd=36.6u
Ibias ibias_op 0 10u

XREG avdd 0 vh ibias_op vreg sense snaptherm_reg

* LOOP BREAK
* DC closed through the inductor, AC injected into the sense input
Lbreak vreg sense 1e6
Cinject inject sense 1
Vinject inject 0 dc 0 ac 1

* CORE LOAD
* The core draws its supply through current-source loads, about 200 uA.
Iload vreg 0 {iload}
Cload vreg 0 2p

.control
* A failed measure keeps the -1 and -999 defaults, so the row fails instead of reusing a value.
set pm_list = ( )
foreach load 100u 400u
  alterparam iload=$load
  reset
  ac dec 40 1k 1g
  let loop_gain = -v(vreg)/v(sense)
  let mag = db(loop_gain)
  let phase = 180/pi*cph(loop_gain)
  let ugf = -1
  let phase_ugf = -999
  meas ac ugf when mag=0 fall=1
  meas ac phase_ugf find phase at=ugf
  let pm = 180 + phase_ugf
  let ugf_mhz = ugf/1e6
  echo "pm_$load = $&pm"
  echo "ugf_$load""_mhz = $&ugf_mhz"
  set pm_list = ( $pm_list "$&pm" )
end

* LINE REGULATION AT 250 UA
* Against 3.3 V at both ends of the supply range, whatever the corner's own supply.
alterparam iload=250u
alterparam supply=3.3
reset
op
let vreg_v = v(vreg)
set vreg_nominal = $&vreg_v
alterparam supply=3.0
reset
op
let drop = abs(v(vreg) - $vreg_nominal)*1e3
set line_low = $&drop
alterparam supply=3.6
reset
op
let rise = abs(v(vreg) - $vreg_nominal)*1e3
set line_high = $&rise

* SUMMARY
let phase_margin_deg = 999
foreach value $pm_list
  if $value < phase_margin_deg
    let phase_margin_deg = $value
  end
end
let vreg_v = $vreg_nominal
let line_mv = $line_low
if $line_high > line_mv
  let line_mv = $line_high
end
echo "phase_margin_deg = $&phase_margin_deg"
echo "vreg_v = $&vreg_v"
echo "line_mv = $&line_mv"
.endc
.end
