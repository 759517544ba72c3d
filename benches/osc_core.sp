oscillator core frequency against V-to-I current, ideal sources

* SUPPLIES AND THRESHOLDS
VSUP supply 0 pwl(0 0 20n {vdd}) $ feeds the ideal current sources, kept out of the core's current
VVH vhs 0 pwl(0 0 20n 1.08)
VVL vls 0 pwl(0 0 20n 0.58)
.param rvi=20k

* V = 0.7 V
VDD0 avdd0 0 pwl(0 0 20n {vdd})
RVH0 vhs vh0 10k $ bandgap output impedance
RVL0 vls vl0 10k $ bandgap output impedance
IICH0 supply ich0 pwl(0 0 20n {0.7/rvi})
RICH0 supply ich0 1Meg
IIDIS0 supply idis0 pwl(0 0 20n {0.7/rvi})
RIDIS0 supply idis0 1Meg
IICMPH0 supply icmph0 pwl(0 0 20n {2*0.7/rvi})
RICMPH0 supply icmph0 1Meg
IICMPL0 supply icmpl0 pwl(0 0 20n {2*0.7/rvi})
RICMPL0 supply icmpl0 1Meg
IBIAS0 ibias0 0 pwl(0 0 20n 20u)
RBIAS0 ibias0 0 1Meg
XOSC0 avdd0 0 vh0 vl0 ich0 idis0 icmph0 icmpl0 ibias0 out0 snaptherm_osc
CLOAD0 out0 0 40f $ level-down input and its wire

* V = 0.8 V
VDD1 avdd1 0 pwl(0 0 20n {vdd})
RVH1 vhs vh1 10k $ bandgap output impedance
RVL1 vls vl1 10k $ bandgap output impedance
IICH1 supply ich1 pwl(0 0 20n {0.8/rvi})
RICH1 supply ich1 1Meg
IIDIS1 supply idis1 pwl(0 0 20n {0.8/rvi})
RIDIS1 supply idis1 1Meg
IICMPH1 supply icmph1 pwl(0 0 20n {2*0.8/rvi})
RICMPH1 supply icmph1 1Meg
IICMPL1 supply icmpl1 pwl(0 0 20n {2*0.8/rvi})
RICMPL1 supply icmpl1 1Meg
IBIAS1 ibias1 0 pwl(0 0 20n 20u)
RBIAS1 ibias1 0 1Meg
XOSC1 avdd1 0 vh1 vl1 ich1 idis1 icmph1 icmpl1 ibias1 out1 snaptherm_osc
CLOAD1 out1 0 40f $ level-down input and its wire

* V = 0.9 V
VDD2 avdd2 0 pwl(0 0 20n {vdd})
RVH2 vhs vh2 10k $ bandgap output impedance
RVL2 vls vl2 10k $ bandgap output impedance
IICH2 supply ich2 pwl(0 0 20n {0.9/rvi})
RICH2 supply ich2 1Meg
IIDIS2 supply idis2 pwl(0 0 20n {0.9/rvi})
RIDIS2 supply idis2 1Meg
IICMPH2 supply icmph2 pwl(0 0 20n {2*0.9/rvi})
RICMPH2 supply icmph2 1Meg
IICMPL2 supply icmpl2 pwl(0 0 20n {2*0.9/rvi})
RICMPL2 supply icmpl2 1Meg
IBIAS2 ibias2 0 pwl(0 0 20n 20u)
RBIAS2 ibias2 0 1Meg
XOSC2 avdd2 0 vh2 vl2 ich2 idis2 icmph2 icmpl2 ibias2 out2 snaptherm_osc
CLOAD2 out2 0 40f $ level-down input and its wire

* V = 1.0 V
VDD3 avdd3 0 pwl(0 0 20n {vdd})
RVH3 vhs vh3 10k $ bandgap output impedance
RVL3 vls vl3 10k $ bandgap output impedance
IICH3 supply ich3 pwl(0 0 20n {1.0/rvi})
RICH3 supply ich3 1Meg
IIDIS3 supply idis3 pwl(0 0 20n {1.0/rvi})
RIDIS3 supply idis3 1Meg
IICMPH3 supply icmph3 pwl(0 0 20n {2*1.0/rvi})
RICMPH3 supply icmph3 1Meg
IICMPL3 supply icmpl3 pwl(0 0 20n {2*1.0/rvi})
RICMPL3 supply icmpl3 1Meg
IBIAS3 ibias3 0 pwl(0 0 20n 20u)
RBIAS3 ibias3 0 1Meg
XOSC3 avdd3 0 vh3 vl3 ich3 idis3 icmph3 icmpl3 ibias3 out3 snaptherm_osc
CLOAD3 out3 0 40f $ level-down input and its wire

* V = 1.1 V
VDD4 avdd4 0 pwl(0 0 20n {vdd})
RVH4 vhs vh4 10k $ bandgap output impedance
RVL4 vls vl4 10k $ bandgap output impedance
IICH4 supply ich4 pwl(0 0 20n {1.1/rvi})
RICH4 supply ich4 1Meg
IIDIS4 supply idis4 pwl(0 0 20n {1.1/rvi})
RIDIS4 supply idis4 1Meg
IICMPH4 supply icmph4 pwl(0 0 20n {2*1.1/rvi})
RICMPH4 supply icmph4 1Meg
IICMPL4 supply icmpl4 pwl(0 0 20n {2*1.1/rvi})
RICMPL4 supply icmpl4 1Meg
IBIAS4 ibias4 0 pwl(0 0 20n 20u)
RBIAS4 ibias4 0 1Meg
XOSC4 avdd4 0 vh4 vl4 ich4 idis4 icmph4 icmpl4 ibias4 out4 snaptherm_osc
CLOAD4 out4 0 40f $ level-down input and its wire

* V = 1.2 V
VDD5 avdd5 0 pwl(0 0 20n {vdd})
RVH5 vhs vh5 10k $ bandgap output impedance
RVL5 vls vl5 10k $ bandgap output impedance
IICH5 supply ich5 pwl(0 0 20n {1.2/rvi})
RICH5 supply ich5 1Meg
IIDIS5 supply idis5 pwl(0 0 20n {1.2/rvi})
RIDIS5 supply idis5 1Meg
IICMPH5 supply icmph5 pwl(0 0 20n {2*1.2/rvi})
RICMPH5 supply icmph5 1Meg
IICMPL5 supply icmpl5 pwl(0 0 20n {2*1.2/rvi})
RICMPL5 supply icmpl5 1Meg
IBIAS5 ibias5 0 pwl(0 0 20n 20u)
RBIAS5 ibias5 0 1Meg
XOSC5 avdd5 0 vh5 vl5 ich5 idis5 icmph5 icmpl5 ibias5 out5 snaptherm_osc
CLOAD5 out5 0 40f $ level-down input and its wire

* V = 1.3 V
VDD6 avdd6 0 pwl(0 0 20n {vdd})
RVH6 vhs vh6 10k $ bandgap output impedance
RVL6 vls vl6 10k $ bandgap output impedance
IICH6 supply ich6 pwl(0 0 20n {1.3/rvi})
RICH6 supply ich6 1Meg
IIDIS6 supply idis6 pwl(0 0 20n {1.3/rvi})
RIDIS6 supply idis6 1Meg
IICMPH6 supply icmph6 pwl(0 0 20n {2*1.3/rvi})
RICMPH6 supply icmph6 1Meg
IICMPL6 supply icmpl6 pwl(0 0 20n {2*1.3/rvi})
RICMPL6 supply icmpl6 1Meg
IBIAS6 ibias6 0 pwl(0 0 20n 20u)
RBIAS6 ibias6 0 1Meg
XOSC6 avdd6 0 vh6 vl6 ich6 idis6 icmph6 icmpl6 ibias6 out6 snaptherm_osc
CLOAD6 out6 0 40f $ level-down input and its wire

* V = 1.4 V
VDD7 avdd7 0 pwl(0 0 20n {vdd})
RVH7 vhs vh7 10k $ bandgap output impedance
RVL7 vls vl7 10k $ bandgap output impedance
IICH7 supply ich7 pwl(0 0 20n {1.4/rvi})
RICH7 supply ich7 1Meg
IIDIS7 supply idis7 pwl(0 0 20n {1.4/rvi})
RIDIS7 supply idis7 1Meg
IICMPH7 supply icmph7 pwl(0 0 20n {2*1.4/rvi})
RICMPH7 supply icmph7 1Meg
IICMPL7 supply icmpl7 pwl(0 0 20n {2*1.4/rvi})
RICMPL7 supply icmpl7 1Meg
IBIAS7 ibias7 0 pwl(0 0 20n 20u)
RBIAS7 ibias7 0 1Meg
XOSC7 avdd7 0 vh7 vl7 ich7 idis7 icmph7 icmpl7 ibias7 out7 snaptherm_osc
CLOAD7 out7 0 40f $ level-down input and its wire

.save v(avdd0) i(VDD3) v(out0) v(out1) v(out2) v(out3) v(out4) v(out5) v(out6) v(out7)
* The core has no DC solution while a steering path is open, so it starts from zero with ramped sources.
.tran 20p 620n uic

.control
run
let half = 0.5 * v(avdd0)[length(v(avdd0)) - 1]
let volt = vector(8)
let freq = vector(8)
let t2 = -1
let t7 = -1
meas tran t2 when v(out0)=$&half rise=2
meas tran t7 when v(out0)=$&half rise=7
let volt[0] = 0.7
let freq[0] = 5e-6 / (t7 - t2)
if t2 < 0 or t7 <= t2
  let freq[0] = -1
end
let t2 = -1
let t7 = -1
meas tran t2 when v(out1)=$&half rise=2
meas tran t7 when v(out1)=$&half rise=7
let volt[1] = 0.8
let freq[1] = 5e-6 / (t7 - t2)
if t2 < 0 or t7 <= t2
  let freq[1] = -1
end
let t2 = -1
let t7 = -1
meas tran t2 when v(out2)=$&half rise=2
meas tran t7 when v(out2)=$&half rise=7
let volt[2] = 0.9
let freq[2] = 5e-6 / (t7 - t2)
if t2 < 0 or t7 <= t2
  let freq[2] = -1
end
let t2 = -1
let t7 = -1
meas tran t2 when v(out3)=$&half rise=2
meas tran t7 when v(out3)=$&half rise=7
let volt[3] = 1.0
let freq[3] = 5e-6 / (t7 - t2)
if t2 < 0 or t7 <= t2
  let freq[3] = -1
end
let tf = -1
meas tran tf when v(out3)=$&half fall=1 td=$&t2
meas tran iavg avg i(VDD3) from=t2 to=t7
let tr3 = -1
meas tran tr3 when v(out3)=$&half rise=3
let duty_pct = 100 * (tf - t2) / (tr3 - t2)
let icore_ua = -1e6 * iavg
let t2 = -1
let t7 = -1
meas tran t2 when v(out4)=$&half rise=2
meas tran t7 when v(out4)=$&half rise=7
let volt[4] = 1.1
let freq[4] = 5e-6 / (t7 - t2)
if t2 < 0 or t7 <= t2
  let freq[4] = -1
end
let t2 = -1
let t7 = -1
meas tran t2 when v(out5)=$&half rise=2
meas tran t7 when v(out5)=$&half rise=7
let volt[5] = 1.2
let freq[5] = 5e-6 / (t7 - t2)
if t2 < 0 or t7 <= t2
  let freq[5] = -1
end
let t2 = -1
let t7 = -1
meas tran t2 when v(out6)=$&half rise=2
meas tran t7 when v(out6)=$&half rise=7
let volt[6] = 1.3
let freq[6] = 5e-6 / (t7 - t2)
if t2 < 0 or t7 <= t2
  let freq[6] = -1
end
let t2 = -1
let t7 = -1
meas tran t2 when v(out7)=$&half rise=2
meas tran t7 when v(out7)=$&half rise=7
let volt[7] = 1.4
let freq[7] = 5e-6 / (t7 - t2)
if t2 < 0 or t7 <= t2
  let freq[7] = -1
end

* least squares line over the eight points
let vm = mean(volt)
let fm = mean(freq)
let gain = mean((volt - vm) * (freq - fm)) / mean((volt - vm) * (volt - vm))
let fit = fm + gain * (volt - vm)
let lin_pct = 100 * vecmax(abs(freq - fit)) / (freq[7] - freq[0])
let freq_mhz = freq[3]
let freq_07_mhz = freq[0]
echo "freq_07_mhz = $&freq_07_mhz"
let freq_08_mhz = freq[1]
echo "freq_08_mhz = $&freq_08_mhz"
let freq_09_mhz = freq[2]
echo "freq_09_mhz = $&freq_09_mhz"
let freq_10_mhz = freq[3]
echo "freq_10_mhz = $&freq_10_mhz"
let freq_11_mhz = freq[4]
echo "freq_11_mhz = $&freq_11_mhz"
let freq_12_mhz = freq[5]
echo "freq_12_mhz = $&freq_12_mhz"
let freq_13_mhz = freq[6]
echo "freq_13_mhz = $&freq_13_mhz"
let freq_14_mhz = freq[7]
echo "freq_14_mhz = $&freq_14_mhz"
echo "freq_mhz = $&freq_mhz"
echo "lin_pct = $&lin_pct"
echo "icore_ua = $&icore_ua"
echo "duty_pct = $&duty_pct"
.endc
.end
