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

* One core at a time: eight cores in one run share every time step, so the
* run costs about eight times the sum of eight single runs.
.param volt=0.7
XP supply vhs vls out osc_point volt={volt}

.save v(xp.avdd) i(v.xp.vdd) v(out)

.control
* FREQUENCY AT EACH CURRENT
* The core has no DC solution while a steering path is open, so each run
* starts from zero with ramped sources. Five periods from the second rising
* edge; a failed measure keeps the -1 default and marks the point with -1.
* Vectors do not outlive a reset, so each result is kept in a variable.
foreach p 07 08 09 10 11 12 13 14
  let volt_now = $p / 10
  alterparam volt = $&volt_now
  reset
  * Seventh rising edge near 30 ns + 316 ns / volt at tt; the stop leaves
  * room for a core 20 % slower.
  let tstop = 60e-9 + 420e-9 / volt_now
  tran 50p $&tstop uic
  let half = 0.5 * v(xp.avdd)[length(v(xp.avdd)) - 1]
  let t2 = -1
  let t7 = -1
  meas tran t2 when v(out)=$&half rise=2
  meas tran t7 when v(out)=$&half rise=7
  let f = 5e-6 / (t7 - t2)
  if t2 < 0 or t7 <= t2
    let f = -1
  end
  echo "freq_{$p}_mhz = $&f"
  set freq_{$p} = "$&f"

  * DUTY CYCLE AND CORE CURRENT AT 1.0 V
  if $p = 10
    let tf = -1
    let tr3 = -1
    meas tran tf when v(out)=$&half fall=1 td=$&t2
    meas tran tr3 when v(out)=$&half rise=3
    meas tran iavg avg i(v.xp.vdd) from=$&t2 to=$&t7
    let duty_pct = 100 * (tf - t2) / (tr3 - t2)
    let icore_ua = -1e6 * iavg
    echo "icore_ua = $&icore_ua"
    echo "duty_pct = $&duty_pct"
  end
end

* LINE FIT OVER THE EIGHT POINTS
compose volt values 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
compose freq values $freq_07 $freq_08 $freq_09 $freq_10 $freq_11 $freq_12 $freq_13 $freq_14
let vm = mean(volt)
let fm = mean(freq)
let gain = mean((volt - vm) * (freq - fm)) / mean((volt - vm) * (volt - vm))
let fit = fm + gain * (volt - vm)
let lin_pct = 100 * vecmax(abs(freq - fit)) / (freq[7] - freq[0])
let freq_mhz = freq[3]
echo "freq_mhz = $&freq_mhz"
echo "lin_pct = $&lin_pct"
.endc
.end
