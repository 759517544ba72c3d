oscillator core frequency against V-to-I current, ideal sources

* SUPPLIES AND THRESHOLDS
VSUP supply 0 pwl(0 0 20n {vdd}) $ feeds the ideal current sources, kept out of the core's current
* The core runs from vreg, held near 2.72 V by its regulator.
.param vcore=2.72
VVH vhs 0 pwl(0 0 20n 1.08)
VVL vls 0 pwl(0 0 20n 0.58)

* ONE CURRENT
* The core at the currents that the V-to-I converter gives for an input of
* volt, with its own supply so that its current can be read.
.subckt osc_point supply vhs vls out params: volt=1.0 rvi=20k
VDD avdd 0 pwl(0 0 20n {vcore})
RVH vhs vh 10k $ bandgap output impedance
RVL vls vl 10k $ bandgap output impedance

ICH supply ich pwl(0 0 20n {volt/rvi})
RCH supply ich 1Meg
IDIS supply idis pwl(0 0 20n {volt/rvi})
RDIS supply idis 1Meg
ICMPH supply icmph pwl(0 0 20n {2*volt/rvi})
RCMPH supply icmph 1Meg
ICMPL supply icmpl pwl(0 0 20n {2*volt/rvi})
RCMPL supply icmpl 1Meg
IBIAS ibias 0 pwl(0 0 20n 20u)
RBIAS ibias 0 1Meg

XOSC avdd 0 vh vl ich idis icmph icmpl ibias out snaptherm_osc
CLOAD out 0 40f $ level-down input and its wire
.ends

XP07 supply vhs vls out07 osc_point volt=0.7
XP08 supply vhs vls out08 osc_point volt=0.8
XP09 supply vhs vls out09 osc_point volt=0.9
XP10 supply vhs vls out10 osc_point volt=1.0
XP11 supply vhs vls out11 osc_point volt=1.1
XP12 supply vhs vls out12 osc_point volt=1.2
XP13 supply vhs vls out13 osc_point volt=1.3
XP14 supply vhs vls out14 osc_point volt=1.4

.save v(xp10.avdd) i(v.xp10.vdd)
.save v(out07) v(out08) v(out09) v(out10) v(out11) v(out12) v(out13) v(out14)
* The core has no DC solution while a steering path is open, so it starts from zero with ramped sources.
.tran 50p 620n uic

.control
run
let half = 0.5 * v(xp10.avdd)[length(v(xp10.avdd)) - 1]
let volt = vector(8)
let freq = vector(8)
let k = 0

* FREQUENCY AT EACH CURRENT
* Five periods from the second rising edge. A failed measure keeps the -1
* default and marks the point with -1.
foreach p 07 08 09 10 11 12 13 14
  let t2 = -1
  let t7 = -1
  meas tran t2 when v(out{$p})=$&half rise=2
  meas tran t7 when v(out{$p})=$&half rise=7
  let f = 5e-6 / (t7 - t2)
  if t2 < 0 or t7 <= t2
    let f = -1
  end
  echo "freq_{$p}_mhz = $&f"
  let volt[k] = $p / 10
  let freq[k] = f
  let k = k + 1
end

* DUTY CYCLE AND CORE CURRENT AT 1.0 V
let t2 = -1
let t7 = -1
let tf = -1
let tr3 = -1
meas tran t2 when v(out10)=$&half rise=2
meas tran t7 when v(out10)=$&half rise=7
meas tran tf when v(out10)=$&half fall=1 td=$&t2
meas tran tr3 when v(out10)=$&half rise=3
meas tran iavg avg i(v.xp10.vdd) from=t2 to=t7
let duty_pct = 100 * (tf - t2) / (tr3 - t2)
let icore_ua = -1e6 * iavg

* LINE FIT OVER THE EIGHT POINTS
let vm = mean(volt)
let fm = mean(freq)
let gain = mean((volt - vm) * (freq - fm)) / mean((volt - vm) * (volt - vm))
let fit = fm + gain * (volt - vm)
let lin_pct = 100 * vecmax(abs(freq - fit)) / (freq[7] - freq[0])
let freq_mhz = freq[3]
echo "freq_mhz = $&freq_mhz"
echo "lin_pct = $&lin_pct"
echo "icore_ua = $&icore_ua"
echo "duty_pct = $&duty_pct"
.endc
.end
