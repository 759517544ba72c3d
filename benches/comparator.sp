comparator delay against ramp slope, tail current scaled with the slope

* SUPPLIES AND THRESHOLDS
VDD avdd 0 {vdd}
VSS vss 0 0
VVH vhs 0 1.08
VVL vls 0 0.58
.param cramp=2.52p

* CORE ANCHOR
* The comparator is a subcircuit of the core's file, so an unpowered core instance pulls that file into the netlist.
XANCHOR vss vss vss vss vss vss vss vss vss vss snaptherm_osc

* SLOPE 12 MV/NS
VRH12 rh12 0 pwl(0 0.58 20n 0.58 78.3333n 1.28)
VRL12 rl12 0 pwl(0 1.08 20n 1.08 78.3333n 0.38)
RVH12 vhs vh12 10k $ bandgap output impedance
RVL12 vls vl12 10k $ bandgap output impedance
ITAILH12 avdd th12 {2*12e6*cramp}
RTAILH12 avdd th12 1Meg
IBIASH12 bh12 vss 20u
XBH12 avdd bh12 snaptherm_osc_bias
ITAILL12 avdd tl12 {2*12e6*cramp}
RTAILL12 avdd tl12 1Meg
IBIASL12 bl12 vss 20u
XBL12 avdd bl12 snaptherm_osc_bias
XCH12 rh12 vh12 th12 bh12 oh12 avdd vss snaptherm_osc_comparator
XCL12 vl12 rl12 tl12 bl12 ol12 avdd vss snaptherm_osc_comparator
XLH12 oh12 vss qh12 avdd vss snaptherm_osc_nor
XLL12 ol12 vss ql12 avdd vss snaptherm_osc_nor

* SLOPE 18 MV/NS
VRH18 rh18 0 pwl(0 0.58 20n 0.58 58.8889n 1.28)
VRL18 rl18 0 pwl(0 1.08 20n 1.08 58.8889n 0.38)
RVH18 vhs vh18 10k $ bandgap output impedance
RVL18 vls vl18 10k $ bandgap output impedance
ITAILH18 avdd th18 {2*18e6*cramp}
RTAILH18 avdd th18 1Meg
IBIASH18 bh18 vss 20u
XBH18 avdd bh18 snaptherm_osc_bias
ITAILL18 avdd tl18 {2*18e6*cramp}
RTAILL18 avdd tl18 1Meg
IBIASL18 bl18 vss 20u
XBL18 avdd bl18 snaptherm_osc_bias
XCH18 rh18 vh18 th18 bh18 oh18 avdd vss snaptherm_osc_comparator
XCL18 vl18 rl18 tl18 bl18 ol18 avdd vss snaptherm_osc_comparator
XLH18 oh18 vss qh18 avdd vss snaptherm_osc_nor
XLL18 ol18 vss ql18 avdd vss snaptherm_osc_nor

* SLOPE 24 MV/NS
VRH24 rh24 0 pwl(0 0.58 20n 0.58 49.1667n 1.28)
VRL24 rl24 0 pwl(0 1.08 20n 1.08 49.1667n 0.38)
RVH24 vhs vh24 10k $ bandgap output impedance
RVL24 vls vl24 10k $ bandgap output impedance
ITAILH24 avdd th24 {2*24e6*cramp}
RTAILH24 avdd th24 1Meg
IBIASH24 bh24 vss 20u
XBH24 avdd bh24 snaptherm_osc_bias
ITAILL24 avdd tl24 {2*24e6*cramp}
RTAILL24 avdd tl24 1Meg
IBIASL24 bl24 vss 20u
XBL24 avdd bl24 snaptherm_osc_bias
XCH24 rh24 vh24 th24 bh24 oh24 avdd vss snaptherm_osc_comparator
XCL24 vl24 rl24 tl24 bl24 ol24 avdd vss snaptherm_osc_comparator
XLH24 oh24 vss qh24 avdd vss snaptherm_osc_nor
XLL24 ol24 vss ql24 avdd vss snaptherm_osc_nor

* SLOPE 30 MV/NS
VRH30 rh30 0 pwl(0 0.58 20n 0.58 43.3333n 1.28)
VRL30 rl30 0 pwl(0 1.08 20n 1.08 43.3333n 0.38)
RVH30 vhs vh30 10k $ bandgap output impedance
RVL30 vls vl30 10k $ bandgap output impedance
ITAILH30 avdd th30 {2*30e6*cramp}
RTAILH30 avdd th30 1Meg
IBIASH30 bh30 vss 20u
XBH30 avdd bh30 snaptherm_osc_bias
ITAILL30 avdd tl30 {2*30e6*cramp}
RTAILL30 avdd tl30 1Meg
IBIASL30 bl30 vss 20u
XBL30 avdd bl30 snaptherm_osc_bias
XCH30 rh30 vh30 th30 bh30 oh30 avdd vss snaptherm_osc_comparator
XCL30 vl30 rl30 tl30 bl30 ol30 avdd vss snaptherm_osc_comparator
XLH30 oh30 vss qh30 avdd vss snaptherm_osc_nor
XLL30 ol30 vss ql30 avdd vss snaptherm_osc_nor

* SLOPE 36 MV/NS
VRH36 rh36 0 pwl(0 0.58 20n 0.58 39.4444n 1.28)
VRL36 rl36 0 pwl(0 1.08 20n 1.08 39.4444n 0.38)
RVH36 vhs vh36 10k $ bandgap output impedance
RVL36 vls vl36 10k $ bandgap output impedance
ITAILH36 avdd th36 {2*36e6*cramp}
RTAILH36 avdd th36 1Meg
IBIASH36 bh36 vss 20u
XBH36 avdd bh36 snaptherm_osc_bias
ITAILL36 avdd tl36 {2*36e6*cramp}
RTAILL36 avdd tl36 1Meg
IBIASL36 bl36 vss 20u
XBL36 avdd bl36 snaptherm_osc_bias
XCH36 rh36 vh36 th36 bh36 oh36 avdd vss snaptherm_osc_comparator
XCL36 vl36 rl36 tl36 bl36 ol36 avdd vss snaptherm_osc_comparator
XLH36 oh36 vss qh36 avdd vss snaptherm_osc_nor
XLL36 ol36 vss ql36 avdd vss snaptherm_osc_nor

.save v(avdd) v(rh12) v(rl12) v(oh12) v(ol12) v(rh18) v(rl18) v(oh18) v(ol18) v(rh24) v(rl24) v(oh24) v(ol24) v(rh30) v(rl30) v(oh30) v(ol30) v(rh36) v(rl36) v(oh36) v(ol36)
.tran 10p 80n

.control
run
let half = 0.5 * v(avdd)[0]
let slope = vector(5)
let delay = vector(5)
let thc = -1
let tho = -1
let tlc = -1
let tlo = -1
meas tran thc when v(rh12)=1.08 rise=1
meas tran tho when v(oh12)=$&half rise=1
meas tran tlc when v(rl12)=0.58 fall=1
meas tran tlo when v(ol12)=$&half rise=1
let delay_h_12_ns = (tho - thc) * 1e9
let delay_l_12_ns = (tlo - tlc) * 1e9
if thc < 0 or tho < thc or tlc < 0 or tlo < tlc
  let delay_h_12_ns = -1
  let delay_l_12_ns = -1
end
let delay_12_ns = 0.5 * (delay_h_12_ns + delay_l_12_ns)
echo "delay_12_ns = $&delay_12_ns"
echo "delay_h_12_ns = $&delay_h_12_ns"
echo "delay_l_12_ns = $&delay_l_12_ns"
let slope[0] = 12
let delay[0] = delay_12_ns

let thc = -1
let tho = -1
let tlc = -1
let tlo = -1
meas tran thc when v(rh18)=1.08 rise=1
meas tran tho when v(oh18)=$&half rise=1
meas tran tlc when v(rl18)=0.58 fall=1
meas tran tlo when v(ol18)=$&half rise=1
let delay_h_18_ns = (tho - thc) * 1e9
let delay_l_18_ns = (tlo - tlc) * 1e9
if thc < 0 or tho < thc or tlc < 0 or tlo < tlc
  let delay_h_18_ns = -1
  let delay_l_18_ns = -1
end
let delay_18_ns = 0.5 * (delay_h_18_ns + delay_l_18_ns)
echo "delay_18_ns = $&delay_18_ns"
echo "delay_h_18_ns = $&delay_h_18_ns"
echo "delay_l_18_ns = $&delay_l_18_ns"
let slope[1] = 18
let delay[1] = delay_18_ns

let thc = -1
let tho = -1
let tlc = -1
let tlo = -1
meas tran thc when v(rh24)=1.08 rise=1
meas tran tho when v(oh24)=$&half rise=1
meas tran tlc when v(rl24)=0.58 fall=1
meas tran tlo when v(ol24)=$&half rise=1
let delay_h_24_ns = (tho - thc) * 1e9
let delay_l_24_ns = (tlo - tlc) * 1e9
if thc < 0 or tho < thc or tlc < 0 or tlo < tlc
  let delay_h_24_ns = -1
  let delay_l_24_ns = -1
end
let delay_24_ns = 0.5 * (delay_h_24_ns + delay_l_24_ns)
echo "delay_24_ns = $&delay_24_ns"
echo "delay_h_24_ns = $&delay_h_24_ns"
echo "delay_l_24_ns = $&delay_l_24_ns"
let slope[2] = 24
let delay[2] = delay_24_ns

let thc = -1
let tho = -1
let tlc = -1
let tlo = -1
meas tran thc when v(rh30)=1.08 rise=1
meas tran tho when v(oh30)=$&half rise=1
meas tran tlc when v(rl30)=0.58 fall=1
meas tran tlo when v(ol30)=$&half rise=1
let delay_h_30_ns = (tho - thc) * 1e9
let delay_l_30_ns = (tlo - tlc) * 1e9
if thc < 0 or tho < thc or tlc < 0 or tlo < tlc
  let delay_h_30_ns = -1
  let delay_l_30_ns = -1
end
let delay_30_ns = 0.5 * (delay_h_30_ns + delay_l_30_ns)
echo "delay_30_ns = $&delay_30_ns"
echo "delay_h_30_ns = $&delay_h_30_ns"
echo "delay_l_30_ns = $&delay_l_30_ns"
let slope[3] = 30
let delay[3] = delay_30_ns

let thc = -1
let tho = -1
let tlc = -1
let tlo = -1
meas tran thc when v(rh36)=1.08 rise=1
meas tran tho when v(oh36)=$&half rise=1
meas tran tlc when v(rl36)=0.58 fall=1
meas tran tlo when v(ol36)=$&half rise=1
let delay_h_36_ns = (tho - thc) * 1e9
let delay_l_36_ns = (tlo - tlc) * 1e9
if thc < 0 or tho < thc or tlc < 0 or tlo < tlc
  let delay_h_36_ns = -1
  let delay_l_36_ns = -1
end
let delay_36_ns = 0.5 * (delay_h_36_ns + delay_l_36_ns)
echo "delay_36_ns = $&delay_36_ns"
echo "delay_h_36_ns = $&delay_h_36_ns"
echo "delay_l_36_ns = $&delay_l_36_ns"
let slope[4] = 36
let delay[4] = delay_36_ns


* least squares of delay against 1/slope
let x = 1 / slope
let xm = mean(x)
let ym = mean(delay)
let delay_scaled = mean((x - xm) * (delay - ym)) / mean((x - xm) * (x - xm))
let delay_fixed_ns = ym - delay_scaled * xm
echo "delay_fixed_ns = $&delay_fixed_ns"
echo "delay_scaled = $&delay_scaled"
.endc
.end
