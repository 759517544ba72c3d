comparator input offset, both comparators as they sit in the core

* SUPPLY, THRESHOLDS AND BIAS
* The core runs from vreg, held near 2.72 V by its regulator; the tails come
* from the V-to-I converter on avdd.
.param vcore=2.72
VDD avdd 0 {vdd}
VCORE vcore 0 {vcore}
VSS vss 0 0
VVH vh 0 1.045
VVL vl 0 0.581
IBIAS pbias vss 20u
XBIAS vcore pbias snaptherm_osc_bias

* RAMP INPUTS
* Each source sets its comparator's input difference: ramp above vh for the
* upper comparator, ramp below vl for the lower one.
Vdh ramp_h vh 0
Vdl vl ramp_l 0

* COMPARATORS
* tails as at 1.0 V input of the V-to-I converter, 2 x 50 uA
ITAILH avdd tail_h 100u
RTAILH avdd tail_h 1Meg
ITAILL avdd tail_l 100u
RTAILL avdd tail_l 1Meg
XCMPH ramp_h vh tail_h pbias reset vcore vss snaptherm_osc_comparator
XCMPL vl ramp_l tail_l pbias set vcore vss snaptherm_osc_comparator
XLH reset vss qb vcore vss snaptherm_osc_nor
XLL set vss q vcore vss snaptherm_osc_nor

.control
* The offset is the input difference at which the output crosses half supply.
* A failed measure keeps the -999 default, which every row rejects.

* OFFSET AT THE CORNER TEMPERATURE
dc Vdh -30m 30m 0.05m
let half = 0.5*v(vcore)[0]
set half = $&half
let trip_h = -999
meas dc trip_h when v(reset)=$half rise=1
set trip_h = $&trip_h
dc Vdl -30m 30m 0.05m
let trip_l = -999
meas dc trip_l when v(set)=$half rise=1
let trip_h = $trip_h
let offset_h_mv = trip_h*1e3
let offset_l_mv = trip_l*1e3
set offset_h_mv = $&offset_h_mv
set offset_l_mv = $&offset_l_mv

* OFFSET OVER THE HOT TRIM RANGE
* A window shift of x mV moves the frequency by x/464 of itself, and so the
* reading by that fraction of the absolute temperature. The trim at 30 and
* 110 C takes out the part of that error that is linear in temperature, and
* the rest at 70 and 125 C is the figure.
set wlist = ( )
foreach t 30 70 110 125
  option temp=$t
  dc Vdh -30m 30m 0.05m
  let trip_h = -999
  meas dc trip_h when v(reset)=$half rise=1
  set trip_h = $&trip_h
  dc Vdl -30m 30m 0.05m
  let trip_l = -999
  meas dc trip_l when v(set)=$half rise=1
  let window_shift = ($trip_h + trip_l)*1e3
  set wlist = ( $wlist "$&window_shift" )
end

let shift = vector(4)
let k = 0
foreach v $wlist
  let shift[k] = $v
  let k = k + 1
end
let kelvin = vector(4)
let kelvin[0] = 30 + 273.15
let kelvin[1] = 70 + 273.15
let kelvin[2] = 110 + 273.15
let kelvin[3] = 125 + 273.15
let window_mv = 464 $ ramp window at tt
let error = kelvin*shift/window_mv
let residual_70 = error[1] - error[0] - (error[2] - error[0])*40/80
let residual_125 = error[3] - error[0] - (error[2] - error[0])*95/80
let drift_error_c = max(abs(residual_70), abs(residual_125))
let drift_window_mv = shift[3] - shift[0]

let offset_h_mv = $offset_h_mv
let offset_l_mv = $offset_l_mv
echo "offset_h_mv = $&offset_h_mv"
echo "offset_l_mv = $&offset_l_mv"
echo "drift_window_mv = $&drift_window_mv"
echo "drift_error_c = $&drift_error_c"
.endc
.end
